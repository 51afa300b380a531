# Design notes

The figures in these notes come from schematic runs of block and core benches that are not part of the project (plain ngspice decks with the kit's corner models and, for the core, an ideal vbn source). CI does not rerun them.

## Varactor capacitance turns back up at high vtune

The varactor has source, drain and well on vtune, so it inverts once the gate sits about one threshold below vtune. Small-signal C-V at 2.44 GHz of one W = 20, L = 0.5 device (nf = 10) at tt gives 87 fF in accumulation, a minimum of 22 fF near a gate-to-well voltage of -0.45 V, and 77 fF again at -1.45 V. Averaged over a sinusoidal swing (describing-function weighting of the small-signal curve), the effective capacitance falls with vtune from 0.2 V and turns up again before 1.5 V at every corner for a common mode of 1.0 V or less. It stays monotonic only for a common mode of about 1.1 V or more. On the first core the common mode came out at 0.88 V (tt), 0.74 V (ss_cold) and 0.95 V (ff_hot), and the oscillator at vtune 0.2, 0.85 and 1.5 V ran at 2.81, 2.99 and 3.01 GHz (tt, 700 fF per side of fixed load, ideal vbn of 0.5 vdd), so the tuning curve flattens between 0.85 and 1.5 V. The fix is still open: a higher common mode or an AC-coupled varactor with its own bias, and the seven-point sweep that shows it.

## Core stopped at ss_cold with vbn at 0.5 of vdd

With an ideal vbn of 0.5 vdd the first core did not sustain oscillation at ss_cold and vtune 0.2 V, where the varactor adds the most capacitance and the tank resistance is lowest. At 0.55 vdd it ran at 1.62 V differential peak. The cause is too little nfet transconductance at the lowest bias, so the low bands need codes at the top of the DAC range. The code table is not fixed yet.

## Divider tails in triode

The first divider had a tail diode W = 1, L = 0.5 and a clock bias of 0.6 vdd. The tail node sat at 0.16 V, each latch got 0.14 mA instead of 0.43 mA, and the divider never toggled. A W = 2, L = 0.3 diode with W = 8 tails and a clock bias of 0.68 vdd fixed it.

## Divider free-running on a small clock

With 1 kohm loads and no output capacitance the divider ran on its own near 5 GHz with a 400 mVpp clock, because a clock of 0.15 V per side did not steer the pairs fully. Slower latches (1.4 kohm, 0.29 mA and a 34 fF MIM per output), a W = 8 clock pair and a 98 fF coupling MIM fixed it.

## Hold pair too weak at ff_hot

With the hold pair the size of the sense pair the divider gave a ratio of 1.77 at 2.0 GHz and ff_hot. A hold pair three times the sense pair fixed it.

## A star after a device line is not a comment

In ngspice a `*` after a device line is read as more parameters, so a MIM written with a trailing comment simulated as 20 pF. Inline reasons use `$`.
