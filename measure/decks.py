# ------------------------------------------------------------------------------
# decks.py    Bench decks run one after another at one corner
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.common import parser, run
from measure.model import corner, simulate, transistor_files

PROG = "measure.decks"


def arguments(argv):
    options = parser(PROG, "Run decks from benches/ one after another in the run folder of a "
                           "signoff command bench, each through corner.spice, which includes "
                           "the corner's header and netlists and the loop's own files.")
    options.add_argument("deck", nargs="+", help="deck file name under benches/")
    settings = options.parse_args(argv)
    if len(set(settings.deck)) != len(settings.deck):
        options.error("a deck is named twice")
    return settings


def main(argv):
    settings = arguments(argv)
    environment = dict(os.environ)
    place = corner(environment)
    root = Path.cwd()
    files = transistor_files(place, root, environment)
    for deck in settings.deck:
        if Path(deck).name != deck:
            raise MeasureError(f"{deck}: give the deck's file name under benches/")
        simulate(place.folder, deck, files, (), root)
    return []


if __name__ == "__main__":
    sys.exit(run(PROG, main))
