# ------------------------------------------------------------------------------
# sndr.py    SNDR of a pulse train from its edge times
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from measure import MeasureError

# 4-term Blackman-Harris: sidelobes under -92 dB, main lobe 4 bins each side
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE   = 4


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    amplitude: float
    mean: float
    pulses: int
    bins: int


def pulses(rising, falling, start, stop):
    """High intervals of a 0/1 pulse train, clipped to [start, stop]."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if not stop > start:
        raise MeasureError(f"record window {start:g} to {stop:g} s is empty")
    for name, edges in (("rising", rising), ("falling", falling)):
        if edges.ndim != 1 or not np.isfinite(edges).all():
            raise MeasureError(f"{name} edge times are not a list of numbers")
        if (np.diff(edges) <= 0).any():
            raise MeasureError(f"{name} edge times do not increase")

    # Edges must alternate; a falling edge first means the train starts high
    edges = np.concatenate((rising, falling))
    kinds = np.concatenate((np.ones(len(rising), dtype=int), -np.ones(len(falling), dtype=int)))
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    if len(edges) == 0:
        raise MeasureError("pulse train has no edges")
    if (np.diff(edges) <= 0).any() or (kinds[1:] == kinds[:-1]).any():
        raise MeasureError("rising and falling edges do not alternate")
    if kinds[0] < 0:
        edges = np.concatenate(([-np.inf], edges))
    if len(edges) % 2:
        edges = np.concatenate((edges, [np.inf]))
    begin = np.maximum(edges[0::2], start)
    end = np.minimum(edges[1::2], stop)
    keep = end > begin
    return begin[keep], end[keep]


def coefficients(begin, end, start, stop, bins):
    """Windowed Fourier coefficients of the train at bins k / (stop - start)."""
    length = stop - start
    bins = np.asarray(bins, dtype=float)

    # The window as a sum of complex exponentials over the record
    orders = np.arange(-3, 4)
    weights = np.array([WINDOW[abs(order)] * (-1) ** abs(order) / (2 if order else 1)
                        for order in orders])

    # Each term integrates in closed form over every high interval
    nu = bins[:, None] - orders[None, :]
    phase_begin = 2 * np.pi * (begin[None, None, :] - start) / length
    phase_end = 2 * np.pi * (end[None, None, :] - start) / length
    nu3 = nu[:, :, None]
    with np.errstate(divide="ignore", invalid="ignore"):
        term = (np.exp(-1j * nu3 * phase_begin) - np.exp(-1j * nu3 * phase_end)) \
            / (2j * np.pi * nu3)
    term = np.where(nu3 == 0, (end - begin)[None, None, :] / length, term)
    return (term.sum(axis=2) * weights[None, :]).sum(axis=1)


def analyse(rising, falling, start, stop, tone, band):
    """SNDR of a pulse train against one tone, over 0 to band, in its record window."""
    length = stop - start
    centre = int(round(tone * length))
    last = int(np.floor(band * length + 1e-9))
    if centre - LOBE <= LOBE:
        raise MeasureError(
            f"tone at {tone:g} Hz is {centre} bins from DC in a {length:g} s record; "
            f"more than {2 * LOBE} are needed")
    if centre + LOBE >= last:
        raise MeasureError(f"tone at {tone:g} Hz is not inside the {band:g} Hz band")

    begin, end = pulses(rising, falling, start, stop)
    if len(begin) < 2:
        raise MeasureError("fewer than two pulses in the record window")
    bins = np.arange(last + 1)
    power = np.abs(coefficients(begin, end, start, stop, bins)) ** 2

    # DC and its window lobe are left out, the tone keeps its own lobe
    signal = np.abs(bins - centre) <= LOBE
    noise = (bins > LOBE) & ~signal
    # The lobe of a unit cosine holds sum(window terms squared)/4 in these units
    lobe = (WINDOW[0] ** 2 + sum(term ** 2 for term in WINDOW[1:]) / 2) / 4
    direct = coefficients(begin, end, start, stop, [0.0])[0].real
    return Spectrum(
        sndr_db=10 * np.log10(power[signal].sum() / power[noise].sum()),
        amplitude=float(np.sqrt(power[signal].sum() / lobe)),
        mean=float(direct / WINDOW[0]),
        pulses=len(begin),
        bins=int(noise.sum()),
    )
