noise_referral: known resistor noise driven as the noise bench drives its comparator
* ------------------------------------------------------------------------------
* noise_referral.sp    Resistor pair through an ideal differential stage
* ------------------------------------------------------------------------------

* RP (1 kohm, in a subcircuit) and RN (2 kohm, at the top) sit in series with
* the inputs of an ideal gain of 10, so the differential input noise is the
* thermal noise of 3 kohm, shared 1:2 between them. The source lines are the
* bench's own.

.param vocm = 0.6
.param held_level = {vocm-0.2}

* ==============================================================================
* Differential drive, as in benches/noise.sp
* ==============================================================================

VCIN  cin_level 0 dc {2*(held_level-vocm)} ac 1 pwl(0 -0.4 4u 0.4)
BCINP cinp_src  0 v = {vocm} + 0.5*v(cin_level)
BCINN cinn_src  0 v = {vocm} - 0.5*v(cin_level)

* ==============================================================================
* Resistor pair and the stage
* ==============================================================================

.subckt input_side a b
RP a b 1k
.ends input_side

XSIDE cinp_src cinp input_side
RN    cinn_src cinn 2k

* gain of 5 to each output, 10 across them
EOUTP outp 0 cinp cinn 5
EOUTN outn 0 cinn cinp 5

* ==============================================================================
* Runs
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

noise v(outp,outn) VCIN dec 20 1k 100meg
setplot previous
wrdata noise_cmp.txt onoise_spectrum inoise_spectrum

noise v(outp,outn) VCIN dec 20 1k 100meg 1
setplot previous
set filetype=ascii
write noise_devices.raw
.endc
.end
