# Design notes

The VCO is a tail-less complementary cross-coupled pair on a 5 nH tank. The pfet pair is DC-coupled and sets the tank common mode near 0.85 V at tt. The nfet gates take the opposite tank node through C_c (0.2 pF) and their DC level from vbn through R_b (10 kohm), and vbn comes from the 3-bit resistor-string DAC, so each band can run at its own bias. The varactor gates are AC-coupled as well, from their own reference vvar, so the tuning curve does not follow the tank common mode. These notes record how the sizes were chosen and what went wrong on the way.

Every figure here comes from a schematic simulation. Each one names its run. `char.py STEP` is `python3 bench/char/char.py STEP` from the repository root (the Makefile's `char` and `codes` targets run them), which writes its run folders to `build/char/`. A bench name with a corner (tune at tt) is `signoff sim signoff/vco.toml BENCH --corner CORNER`. Besides the specification's three corners, the char runs use two crossings: ff_hot_1v71 (ff, 85 C, 1.71 V, res and cap low) and ff_cold_1v89 (ff, -40 C, 1.89 V, res low, cap high).

## Bias code of each band

Because the core has no tail, the tank swings to the rails at every code that starts, and the code mostly sets how fast it starts. At ss_cold in band 7 the differential peak was 1.341 V at code 3 and 1.370 V at code 4, while t90 went from 86 to 62 ns (char.py codes and codecheck, startup bench). We therefore chose the codes on start-up: the lowest code that reaches 90% of its amplitude within 100 ns of en at ss_cold, two thirds of the specification's 150 ns, and whose next lower code still starts, so a shift of one DAC step (about 43 mV of vbn) leaves the band running.

| Band | t90 at code 2 | t90 at code 3 | t90 at code 4 | Code |
|---|---|---|---|---|
| 0 | 97.1 ns | 59.0 ns | | 3 |
| 1 | 114.3 ns | 61.4 ns | | 3 |
| 2 | 141.2 ns | 66.2 ns | | 3 |
| 3 | 171.5 ns | 68.2 ns | | 3 |
| 4 | 277.3 ns | 76.3 ns | | 3 |
| 5 | no start | 76.8 ns | 55.6 ns | 4 |
| 6 | no start | 80.2 ns | 59.7 ns | 4 |
| 7 | no start | 86.1 ns | 61.9 ns | 4 |

Codes 0 and 1 do not start in any band at ss_cold. The code-2 and code-3 columns are char.py codes at ss_cold, the code-4 column is char.py codecheck at ss_cold with the table in place. These runs used a tank noise seed about 15% lower than the one the startup bench now takes (char.py noise, below), which moves t90 by well under a nanosecond.

The same table holds at the fast corners, where the limit is device stress and not start-up (char.py codecheck, startup bench, peak voltage across any two terminals of a core, varactor, bank or buffer device over the whole 300 ns).

| Corner | t90 | Tank peak | Buffer output | Peak device voltage |
|---|---|---|---|---|
| ff_hot | 17.1 to 19.5 ns | 1.801 to 1.906 V | 1.838 to 1.880 Vpp | 1.927 V (band 0) |
| ff_cold_1v89 | 24.9 to 28.2 ns | 1.759 to 1.877 V | 2.037 to 2.097 Vpp | 1.943 V (band 0) |
| ff_hot_1v71 | 21.1 to 24.8 ns | 1.581 to 1.688 V | 1.559 to 1.605 Vpp | 1.732 V (band 7) |

At ff_cold_1v89 the peak is the core pfet's source-drain voltage, vdd plus the 53 mV by which the tank node swings below ground, so the top band has 7 mV of margin there. A higher code in band 0 would not help, because the swing is set by the rails.

## Varactor and its gate reference

Each side has six pfet_01v8 devices (W = 14, L = 0.5, nf = 7) with source, drain and well on vtune. The gates take the tank swing through C_v and their DC level vvar through R_v.

| Part | Value | Reason |
|---|---|---|
| Varactor | 6 x W = 14, L = 0.5 a side, 57 fF each in accumulation | 140 fF a side of swing-averaged span after C_v, so 70 fF differential |
| C_v | cap_mim_m3_1 22.8 x 22.8, 1.05 pF | 3.07 times the accumulated 343 fF a side |
| R_v | res_high_po 0.35 x 9, 10 kohm | under 5% of Rp seen at the tank |
| vco_vref | 3 upper and 7 lower units of about 1 kohm, nfet foot switch on en, 1 pF filter | vvar = 0.687 vdd, 2.1 kohm Thevenin |
| Centring MIM | 20.6 x 20.6, 0.86 pF a side | puts the tt range at 2.20 to 2.74 GHz |

The quasi-static C-V of one device (char.py cv, gate ramped against the well) shows the accumulation and inversion edges that the AC coupling keeps apart.

| Corner | C at Vgw = +0.9 V | Least C | at Vgw | C at -1.45 V |
|---|---|---|---|---|
| tt | 57.1 fF | 15.7 fF | -0.43 V | 54.1 fF |
| ss_cold | 58.1 fF | 14.7 fF | -0.61 V | 54.1 fF |
| ff_hot | 56.0 fF | 16.5 fF | -0.28 V | 54.1 fF |

The minimum moves by 0.33 V between ss_cold and ff_hot, which is why vvar is chosen at the fast-hot corners. char.py ceff drives the tank nodes of vco_varactor in antiphase at 2.44 GHz, 0.8 V peak a side, with vvar from vco_vref, and takes the capacitance from the quadrature part of the tank current's fundamental. Values are per side.

| Corner | vvar | C at vtune 0.2 V | C at 1.5 V | Span | Least and greatest step of 0.217 V |
|---|---|---|---|---|---|
| tt | 1.236 V | 260.6 fF | 120.7 fF | 139.9 fF | -9.7, -32.5 fF |
| ss_cold | 1.174 V | 269.5 fF | 124.1 fF | 145.4 fF | -7.8, -33.4 fF |
| ff_hot | 1.299 V | 251.0 fF | 119.1 fF | 132.0 fF | -11.2, -30.9 fF |
| ff_hot_1v71 | 1.175 V | 245.9 fF | 120.5 fF | 125.5 fF | -1.9, -30.9 fF |

The capacitance falls monotonically from 0.2 to 1.5 V at all four. At ff_hot_1v71 the last step is only -1.9 fF because the depletion-side gate swing starts to reach inversion, so local Kvco falls about 18 times across the range at that crossing. We kept a single vvar for now. Splitting the varactor into two groups with gate biases a few hundred mV apart would flatten Kvco, at the cost of a second reference tap.

char.py vref loads vco_vref with vco_varactor, holds the tank and vtune at 0.85 V and steps en at 5 ns.

| Corner | vvar | d vvar / d vdd | Current | Noise at 1 MHz | Gate tau after en | Gate within 1% |
|---|---|---|---|---|---|---|
| tt | 1.236 V | 0.687 | 177 uA | 6.00 nV/rtHz | 21.9 ns | 79.1 ns |
| ss_cold | 1.174 V | 0.687 | 153 uA | 5.54 nV/rtHz | 26.2 ns | 94.1 ns |
| ff_hot | 1.299 V | 0.687 | 210 uA | 6.18 nV/rtHz | 17.9 ns | 64.3 ns |
| ff_hot_1v71 | 1.175 V | 0.687 | 190 uA | 6.18 nV/rtHz | 17.7 ns | 62.0 ns |

The divider's switch is at its foot, so vvar rests at vdd while en is low and the gates fall to vvar after en (see the start-up failures below). The noise is 3% over the 6 nV/rtHz that the phase-noise budget assumed when hot. Lowering it needs a smaller Thevenin resistance and more current.

The gate-to-well peak is greatest with vtune at 0 V, where the accumulated gate takes about 0.75 of the tank swing on top of vvar (char.py stress, vtune at 0 V and at vdd).

| Corner | vvar | Peak at 0.8 V a side | Peak at 1.0 V a side | Tank swing a side that reaches 1.95 V |
|---|---|---|---|---|
| ff_hot | 1.299 V | 1.876 V | 2.020 V | 0.90 V |
| ff_cold_1v89 | 1.298 V | 1.910 V | 2.063 V | 0.85 V |

The top band swings 0.94 V a side at ff_cold_1v89 (1.877 V differential, char.py codecheck), so with an empty loop filter (vtune at 0 V) the varactor gate-to-well voltage is expected to reach about 2.02 V there by interpolation in the table. The stress bench that runs this case on the whole macro is not built yet and the case stands in the pending list.

## Frequency plan

char.py plan runs the whole macro with the CML divider load, each band at its code, from the operating point and a 2 mA, 200 ps kick, for 40 ns.

| Corner | Band | vtune 0.2 V | 0.85 V | 1.5 V |
|---|---|---|---|---|
| tt | 0 | 2.6198 GHz | 2.6768 GHz | 2.7458 GHz |
| tt | 3 | 2.4155 GHz | 2.4599 GHz | 2.5158 GHz |
| tt | 7 | 2.2028 GHz | 2.2358 GHz | 2.2802 GHz |

Bands 6 and 7 overlap by 29.9 MHz at tt and bands 0 and 1 by 42.6 MHz. The bank step is about 44 fF differential per unit.

| Range end | Corner | Frequency | Margin to the coverage limit |
|---|---|---|---|
| band 7, vtune 0.2 V | ff_hot | 2.3210 GHz | 39.0 MHz under 2.36 GHz |
| band 7, vtune 0.2 V | ff_hot_1v71 | 2.3288 GHz | 31.2 MHz under 2.36 GHz |
| band 0, vtune 1.5 V | ss_cold | 2.6453 GHz | 125.3 MHz over 2.52 GHz |

Extraction adds wiring and plate capacitance, which lowers every frequency, so the low end gains margin and the high end gives up part of its 5%.

## Start-up noise seed

The startup bench seeds the oscillation with a trrandom current across the tank whose density is the tank's own 4kT/Rp. char.py noise runs .noise on the tank with the core's supply at the common mode and en low, so the core adds its capacitance and R_b loss but no gain.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Resonance (GHz) | 2.698 | 2.618 | 2.544 | 2.476 | 2.412 | 2.354 | 2.300 | 2.250 |
| Noise (pA/rtHz) | 4.45 | 4.58 | 4.70 | 4.82 | 4.94 | 5.05 | 5.16 | 5.27 |
| Rp (ohm) | 837 | 791 | 749 | 712 | 679 | 649 | 622 | 598 |

## Design failures

### Varactor capacitance turned back up at high vtune

The first varactor had its gates on the tank, so its DC level was the tank common mode (0.74 to 0.95 V on the first core). Averaged over the swing its capacitance fell from vtune 0.2 V and turned back up before 1.5 V, and on the first cut the tuning went flat or reversed above 0.85 V. The gates are now AC-coupled from vvar, which is chosen from the swing-averaged C-V above.

### Varactor sized for the DC-coupled tank

The first AC-coupled sizing reused six W = 20 devices a side. With C_v at three times their capacitance they kept 203 fF a side of span at tt (char.py ceff, vvar from a 1.224 V source through 2 kohm), 100 fF differential against the 71 fF that the band overlap needs. Every device went to W = 14 and C_v with them.

### vvar too low at the fast-hot crossing

At 0.68 of vdd, vvar was 1.163 V at ff_hot_1v71 and the last 0.217 V step of the swing-averaged capacitance was only -0.7 fF, close to reversing (char.py ceff). At 0.687 of vdd (1.175 V) it is -1.9 fF. We stopped there because of the gate-to-well stress.

### vvar tracked the supply too closely

Ten equal units under a W = 20 pfet header gave d vvar / d vdd of 0.707 at ss_cold (char.py vref), because the header's on-resistance falls as vdd rises. With the switch moved to the foot and the upper units 10% longer the ratio is 0.687 at every corner.

### Core stopped at ss_cold with vbn at 0.5 of vdd

With an ideal vbn of 0.5 vdd the first core (C_c 0.3 pF) did not sustain oscillation at ss_cold and vtune 0.2 V, where the tank resistance is lowest. That run was a core bench with an ideal vbn source that is not part of the project. The cause was too little nfet transconductance at that bias. The DAC range now runs from 0.42 to 0.60 of vdd, and the code table above was taken at ss_cold.

### Tank above vdd after en

While en is low the nfets are off and the pfet pair pulls both tank nodes to vdd. With the vvar divider and the bank reference switched by pfet headers, both started from ground after en and pushed the tank up through C_v and the bank MIMs while the core gates were still rising. The startup bench at tt in band 7 saw the tank at 2.02 V, 0.22 V over vdd. Both dividers now have an nfet foot switch, so the varactor gates and the off bank terminals rest at vdd while en is low and fall after en, which pulls the tank down. The tank then peaked at 1.899 V at ff_hot (char.py codecheck, band 0, still with the 0.3 pF C_c of the next failure).

### On bank terminals pulled below ground

The tank common mode falls by about 1 V after en. Through the 80 kohm bias resistors alone the on-switch terminals followed it through their MIMs to -0.31 V, so the on switch saw 2.115 V from gate to source (startup bench at tt, band 7). Each unit now has two W = 1 nfets that tie its terminals to ground while its bit is high, and the bank's peak in the same run fell to 1.817 V.

### Core nfet drain-gate during start-up at ff_hot

With C_c at 0.3 pF the nfet gates were still below their final level when the oscillation grew, because the excess charge on C_c from the en-low state had not yet left through R_b. The gates swung to -0.107 V while the drain reached 1.90 V, 2.007 V drain to gate (char.py codecheck at ff_hot, band 0). At 0.2 pF R_b C_c is 2 ns, the gates settle before the swing grows, and the peak is 1.927 V. Start-up at ss_cold became faster too (band 7 at code 3 from 112 to 86 ns).

### Divider tails in triode

The first divider had a tail diode W = 1, L = 0.5 and a clock bias of 0.6 vdd. The tail node sat at 0.16 V, each latch got 0.14 mA instead of 0.43 mA, and the divider never toggled. A W = 2, L = 0.3 diode with W = 8 tails and a clock bias of 0.68 vdd fixed it.

### Divider free-running on a small clock

With 1 kohm loads and no output capacitance the divider ran on its own near 5 GHz with a 400 mVpp clock, because a clock of 0.15 V per side did not steer the pairs fully. Slower latches (1.4 kohm, 0.29 mA and a 34 fF MIM per output), a W = 8 clock pair and a 98 fF coupling MIM fixed it.

### Hold pair too weak at ff_hot

With the hold pair the size of the sense pair the divider gave a ratio of 1.77 at 2.0 GHz and ff_hot. A hold pair three times the sense pair fixed it.

### A star after a device line is not a comment

In ngspice a `*` after a device line is read as more parameters, so a MIM written with a trailing comment simulated as 20 pF. Inline reasons use `$`.
