# Design notes

The VCO is a tail-less complementary cross-coupled pair on a 5 nH tank. The pfet pair is DC-coupled and sets the tank common mode near 0.85 V at tt. The nfet gates take the opposite tank node through C_c (0.2 pF) and their DC level from vbn through R_b (10 kohm), and vbn comes from the 3-bit resistor-string DAC, so each band can run at its own bias. The varactor gates are AC-coupled as well, from their own reference vvar, so the tuning curve does not follow the tank common mode. These notes record how the sizes were chosen and what went wrong on the way.

Every figure here comes from a schematic simulation unless it says it is from the extracted layout. Each one names its run. `char.py STEP` is `python3 bench/char/char.py STEP` from the repository root (the Makefile's `char` and `codes` targets run them), which writes its run folders to `build/char/`. A bench name with a corner (tune at tt) is `signoff sim signoff/vco.toml BENCH --corner CORNER`. Besides the specification's three corners, the char runs use two crossings: ff_hot_1v71 (ff, 85 C, 1.71 V, res and cap low) and ff_cold_1v89 (ff, -40 C, 1.89 V, res low, cap high).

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
| vco_vref | 5 upper and 3 lower units of about 640 ohm on a diode-connected nfet (4 x W = 14, L = 4), nfet foot switch on en, 1 pF filter | vvar = 1.218 V at 1.8 V, 0.47 V per volt of vdd, 1.5 kohm Thevenin |
| Centring MIM | 18.30 x 18.30, 0.68 pF a side | puts the tt range at 2.197 to 2.663 GHz with every drawn leaf extracted and the macro's top-level loads (tune at tt, CI run of 5d54368) |

The quasi-static C-V of one device (char.py cv, gate ramped against the well) shows the accumulation and inversion edges that the AC coupling keeps apart.

| Corner | C at Vgw = +0.9 V | Least C | at Vgw | C at -1.45 V |
|---|---|---|---|---|
| tt | 57.1 fF | 15.7 fF | -0.43 V | 54.1 fF |
| ss_cold | 58.1 fF | 14.7 fF | -0.61 V | 54.1 fF |
| ff_hot | 56.0 fF | 16.5 fF | -0.28 V | 54.1 fF |

The minimum moves by 0.33 V between ss_cold and ff_hot, which is why vvar is chosen at the fast-hot corners. char.py ceff drives the tank nodes of vco_varactor in antiphase at 2.44 GHz, 0.8 V peak a side, with vvar from vco_vref, and takes the capacitance from the quadrature part of the tank current's fundamental. Values are per side.

| Corner | vvar | C at vtune 0.2 V | C at 1.5 V | Span | Least and greatest step of 0.217 V |
|---|---|---|---|---|---|
| tt | 1.218 V | 260.1 fF | 120.1 fF | 139.9 fF | -10.5, -32.6 fF |
| ss_cold | 1.178 V | 269.6 fF | 124.4 fF | 145.2 fF | -7.7, -33.4 fF |
| ff_hot | 1.269 V | 250.0 fF | 118.8 fF | 131.2 fF | -10.1, -30.7 fF |
| ff_hot_1v71 | 1.180 V | 246.2 fF | 120.3 fF | 125.9 fF | -2.3, -30.9 fF |

The capacitance falls monotonically from 0.2 to 1.5 V at all four (char.py ceff on 5d54368). At ff_hot_1v71 the last step is only -2.3 fF because the depletion-side gate swing starts to reach inversion, so local Kvco falls about 18 times across the range at that crossing. We kept a single vvar for now. Splitting the varactor into two groups with gate biases a few hundred mV apart would flatten Kvco, at the cost of a second reference tap.

char.py vref loads vco_vref with vco_varactor, holds the tank and vtune at 0.85 V and steps en at 5 ns.

| Corner | vvar | d vvar / d vdd | Current | Noise at 1 MHz | Gate tau after en | Gate within 1% |
|---|---|---|---|---|---|---|
| tt | 1.218 V | 0.474 | 182 uA | 5.91 nV/rtHz | 19.4 ns | 71.4 ns |
| ss_cold | 1.178 V | 0.458 | 151 uA | 5.34 nV/rtHz | 22.9 ns | 83.0 ns |
| ff_hot | 1.269 V | 0.491 | 219 uA | 6.24 nV/rtHz | 16.1 ns | 58.9 ns |
| ff_hot_1v71 | 1.180 V | 0.497 | 187 uA | 6.26 nV/rtHz | 15.9 ns | 56.1 ns |

The string stands on a diode, so vvar = Vd + 3/8 (vdd - Vd) and only part of the supply reaches the varactor bias. vtune is referred to ground, so that part sets the varactor's share of the supply pushing (Supply pushing over 120 MHz/V at fast, cold, low supply, below). The diode runs at about 45 uA a finger, near the current at which its Vgs has no temperature coefficient. vvar then moves under 8 mV between -40 and 85 C at one process corner (ss_cold against ss, 1.71 V, 85 C, and ff_hot_1v71 against ff, 1.71 V, -40 C), and process moves it by up to 0.6% from the tt design line, 1.218 V + 0.475 (vdd - 1.8 V) (vref_level, below). The resistor corner moves the diode's current, and vvar with it, which the crossings with the passives against the transistors cover. The divider's switch is at its foot, so vvar rests at vdd while en is low and the gates fall to vvar after en (see the start-up failures below). The noise is 4% over the 6 nV/rtHz that the phase-noise budget assumed when hot.

The gate-to-well peak is greatest with vtune at 0 V, where the accumulated gate takes about 0.75 of the tank swing on top of vvar (char.py stress, vtune at 0 V and at vdd).

| Corner | vvar | Peak at 0.8 V a side | Peak at 1.0 V a side | Tank swing a side that reaches 1.95 V |
|---|---|---|---|---|
| ff_hot | 1.269 V | 1.846 V | 1.991 V | 0.94 V |
| ff_cold_1v89 | 1.263 V | 1.875 V | 2.028 V | 0.90 V |

The figures are from char.py stress on 5d54368. The top band swings 0.94 V a side at ff_cold_1v89 (1.877 V differential, char.py codecheck), so with an empty loop filter (vtune at 0 V) the varactor gate-to-well voltage reaches about 1.99 V there, which the stress bench on the macro confirms (Crossing runs, below).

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

## Crossing runs

`make crossings` runs the chain, startup, tune, kvco, stress and pushing benches of signoff/vco.toml once at six crossings that the specification's ranges allow, through bench/crossings.toml, with every drawn leaf extracted and the macro's extracted top-level parasitics as fixed loads, as in the macro benches. The crossings run side by side, each one's benches in turn, with the same benches as the CI run (tune and kvco at an 8 ps step, startup 200 ns with a 100 ps seed hold). The run on 5d54368 below took 14.9 minutes of wall time and 85 CPU-minutes on this machine. It also runs the row pushing_fast_cold_low_supply at each crossing's process with vdd 1.71 V and -40 C, because signoff sim judges every row at the corners it is given. Every row of the specification holds at all six, and so do the project's rows but the Kvco spread at three crossings and the varactor peak with vtune at 0 V at ff_cold_1v89.

| Crossing | Process, vdd, temp, res and cap | Lowest f | Highest f | Least overlap | Least swing | Worst t90 | Pushing | Kvco least, spread | Peak device voltage (tune, startup, stress) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_1v71 | ss, 1.71 V, 85 C, high | 2.1003 GHz | 2.5738 GHz | 27.1 MHz | 1431 mVpp | 56.6 ns | 76.7 MHz/V | 11.6 MHz/V, 10.40 (missed) | 1.735, 1.730, 1.745 V |
| ff_hot_1v71 | ff, 1.71 V, 85 C, low | 2.3090 GHz | 2.7631 GHz | 37.9 MHz | 1492 mVpp | 26.0 ns | 94.7 MHz/V | 5.2 MHz/V, 25.46 (missed) | 1.734, 1.730, 1.769 V |
| ff_cold_1v89 | ff, 1.89 V, -40 C, res low, cap high | 2.0888 GHz | 2.5601 GHz | 18.7 MHz | 1986 mVpp | 26.4 ns | 70.6 MHz/V | 13.4 MHz/V, 7.90 | 1.941, 1.941, 1.992 V (missed) |
| ff_cold_1v71 | ff, 1.71 V, -40 C, low | 2.3079 GHz | 2.7745 GHz | 43.4 MHz | 1669 mVpp | 30.6 ns | 95.9 MHz/V | 18.1 MHz/V, 7.56 | 1.749, 1.749, 1.790 V |
| ss_cold_rc_low | ss, 1.71 V, -40 C, low | 2.3155 GHz | 2.7771 GHz | 46.0 MHz | 1434 mVpp | 48.8 ns | 73.8 MHz/V | 15.9 MHz/V, 9.10 (missed) | 1.728, 1.728, 1.781 V |
| ff_hot_rc_high | ff, 1.89 V, 85 C, high | 2.0921 GHz | 2.5603 GHz | 18.7 MHz | 2088 mVpp | 31.0 ns | 66.9 MHz/V | 15.1 MHz/V, 6.87 | 1.919, 1.918, 1.932 V |

The divider divided by exactly 2 and the envelope settled within 1.05% at every crossing. The least margins at the ends of the range are 40.1 MHz above 2.52 GHz at ff_cold_1v89 and 44.5 MHz below 2.36 GHz at ss_cold_rc_low, within 0.2 MHz of the macro's own deck on its full extraction (The drawn macro, above). Two margins are thin. The core's peak device voltage at ff_cold_1v89 comes within 9 mV of 1.95 V, and the least band overlap there and at ff_hot_rc_high is 18.7 MHz. The stress miss is the varactor gate over the well with vtune at 0 V, and the Kvco misses are the flat ends of vtune, both described under the design failures below. At ss_hot_1v71 the spread reads 10.40, where the circuit before the diode-referred vvar read 9.47 (kvco at that crossing on cc193eb). Both figures rest on the last 0.217 V of band 7, 2.5 and 2.7 MHz, so the change is one or two steps of the 0.1 MHz to which the bench reads the frequency.

## Core layout

The core is drawn by layout/draw.py (`make layout`) from the device primitives in layout/devices.py, and lands in build/gds/vco_core.gds. The pfet pair sits at the top in its n-well inside an n+ ring to vdd, the two 10 x 10 um coupling MIMs in the middle with the bias resistors beside them, the nfet pair at the bottom inside a p+ ring to vss, and the enable inverter with the vbn pull-down at the top left. Each pair is one row of two-finger units in ABBA order, with a dummy at each end whose gate and diffusion are on the row's rail, so LVS drops it. The tank buses run vertically on met4 and met5, tankp left of the axis and tankn right of it, and each lands on the met4 top plate of the MIM on its side. The met3 bottom plate goes down through via2 to an m2 tee that reaches the resistor head and the nfet gate line, so a gate node touches only the plate, the resistor and the nfet gates.

The m2 strips that collect drains and sources across each row were ordered to balance the tank nets. With the rail strip in the middle, and the order of the tank strips swapped between the nfet and the pfet row, tankp and tankn carry 43.57 and 43.40 fF of wiring. With the rail strip at one edge the difference was 2.1 fF.

| Figure | Schematic | Extracted core | Run |
|---|---|---|---|
| VCO frequency | 2.4721 GHz | 2.4337 GHz | chain at tt |
| Tank amplitude | 1.6955 Vpk | 1.6798 Vpk | chain at tt |
| Core area | | 898.6 um2 (35.77 x 25.12 um) | signoff run signoff/tank.toml --only drc,lvs,pex |
| Core wiring capacitance | | 123.1 fF | same run |

The extracted run used a copy of signoff/vco.toml in build/ that gives vco_core its layout with parasitics "c", and every other block stayed a schematic in both runs. The 38 MHz drop is the core's wiring alone, so the inductor, varactor and bank wiring still have to be added.

Magic's rules are stricter than the KLayout deck in two places that we hit. A poly contact must be 0.235 um from p+ diffusion (the deck asks 0.19 um), so the gate contact lines start 0.17 um above the diffusion. A MIM contact can't be stacked, so the tank buses carry no via4 over the caps.

## Bank layout

The bank is drawn by the same script into build/gds/vco_bank.gds. One unit cell (vco_bank_unit, 17.5 um wide) is placed seven times in a row, and the reference divider sits at the right end. In each unit the two 7.15 x 7.15 um MIMs sit side by side at the top, XCp left of the unit's axis and XCn right of it, with both top plates on the tank side. Below them the switch is drawn as two rows of four 5 um fingers on one shared ring edge, b a b a b on the left and a b a b a on the right, so a and b each own five diffusion regions. The pull-downs sit centred under the switch, then the bit inverter and the bias select, and at the bottom the two 80 kohm resistors, each folded into ten legs of 7.225 um at 0.75 um pitch. Magic extracts such a fold as l = 10 x 7.225 + 9 x 0.75 = 79 um, so the netlist keeps its value. Each bottom plate comes down its own edge of the unit on a met3 strap that collects the switch, the pull-down and the resistor head, and a bit spine on met3 runs down the axis from the band tracks to every gate.

The band tracks run on met2 between the switches and the MIMs, and unit k taps band0, band1 or band2 as in the netlist. The tank buses run on met5 above the MIMs, tankp nearer the caps, with a met4 riser from each top plate. Each riser narrows to 0.8 um under the other bus and runs on to the far bus edge, so both tank nets carry the same wiring. The divider has its two 0.35 x 20 um resistors standing to the right of the foot switch, with the 10 x 10 um filter MIM below them.

We swapped the plate order of XCn in the netlist (`XCn tankn b`), so both MIMs put the tank on the top plate and the switch terminal on the bottom plate. The MIM model is symmetric, so the schematic figures do not move. The units of one band are interchangeable to netgen, so each unit's terminals are named in the top cell (text xu3/a and so on). Without these names only unit 0's nets would be named in the extracted netlist.

| Figure | Schematic | Extracted bank | Run |
|---|---|---|---|
| All units on | 372.9 fF, Q 65.3 | 412.3 fF, Q 66.3 | bank_ac at tt |
| All units off | 70.9 fF | 146.2 fF | bank_ac at tt |
| Step a unit | 43.1 fF | 38.0 fF | bank_ac at tt |
| On over off (bank_ratio, at least 4) | 5.26 | 2.82 at tt, 3.01 at ss_cold, 2.64 at ff_hot | bank_ac |
| On Q (bank_on_q, at least 50) | 65.3 | 66.3 at tt, 61.7 at ss_cold, 62.3 at ff_hot | bank_ac |
| Bank area | | 6047 um2 (136.2 x 44.4 um) | signoff run signoff/tank.toml --only drc,lvs,pex |
| Bank wiring capacitance | | 464.8 fF (467.9 fF with the bias-select nfet that was removed later) | same run, and the CI run of 4247b71 |

The wiring on the tank nets is 62.5 fF on tankp and 63.3 fF on tankn, of which 16.0 fF lies between them and about 4.7 fF lies between each top plate and its own bottom plate outside the capm. The terminal nets carry 21.4 fF each in unit 3, with 7.3 fF from a to b and 5.4 fF to vss. Most of the a to b part lies between the interleaved m1 and li finger columns of the switch. The ratio misses (see Bank on/off ratio below 4 after extraction). The on Q holds at all three corners.

The chain bench was run at tt with both the core and the bank extracted, through a copy of signoff/vco.toml in build/ that gives each its layout with parasitics "c", and every other block as a schematic. It gives 2.3413 GHz and 1.6518 Vpk. The probes on the bank terminals (xvco.xbank.xu0.a) do not resolve against the extracted netlist, which names these nets xu0_a, so the stress bench stops there (stress at tt, same copy), and tune, which has the same probes, was not run. The bank now names these nets itself (see Every leaf in the macro benches).

## Varactor layout

The varactor pair is drawn by the same script into build/gds/vco_varactor.gds. One half cell is drawn for tankn and placed again mirrored about the tank axis for tankp, so both sides carry exactly the same wiring. In each half the six W = 14, L = 0.5 devices are 42 fingers of W = 2 um, laid as two rows of 21 that share one side of their n+ ring, in one n-well per half. Every diffusion column reaches the ring in li, so source, drain and well are joined in metal. Each row's gate line runs on m1 above its fingers, and three m2 straps a half carry both lines up over the rings to an m2 tee under the 1 um extension of the C_v bottom plate, which drops onto it through via2. The two R_v bodies stand side by side on the axis between the MIMs under one rpm, the bottom heads on the tees and the top heads on an m2 bar that leaves as vvar along the axis. A p+ ring to vss encloses both n-wells, with one side on the axis between them. A gate node touches only the gate poly, the bottom plate and its resistor head.

The 22.8 um MIMs sit above the n-wells. Each top plate rises on met4 past the top edge of its capm, and via4 takes it to met5 only there, since Magic does not stack on a MIM contact. The buses are 2 um wide and centred 2.5 um either side of the axis, the same as the core's, so the varactor can sit under the core with its buses in line.

| Port | Layer | Place |
|---|---|---|
| tankp, tankn | met5 | top edge, left and right of the axis |
| vvar | met2 | top edge, on the axis |
| vtune | met2 | bottom edge, on the axis, from a bar along the lower n+ ring sides |
| vss | met1 | bottom side of the p+ ring |
| gatep, gaten (inner) | met2 | on the gate tees |

The block bench (var_ceff) drives the tank nodes in antiphase at 2.44 GHz, 0.8 V peak a side around 0.85 V. vvar comes from an ideal source on the reference's design line, 1.218 V + 0.475 (vdd - 1.8 V), through 1.5 kohm with 1 pF, which stands in for the reference, and vtune is 0.2 V and then 1.5 V through 1 kohm with 10 pF. Each point runs 150 ns. The capacitance a side is the quadrature part of the fundamental of the tank current over the last 20 cycles, divided by the angular frequency and the swing. The script refuses a run whose gate bias moved by more than 5 mV between the last two 20-cycle windows.

| Figure | Schematic | Extracted varactor | Run |
|---|---|---|---|
| C a side at vtune 0.2 V (var_cmax_ff) | 260.0 fF | 289.1 fF at tt, 299.3 at ss_cold, 278.0 at ff_hot | var_ceff (schematic at tt on 5d54368, extracted in the CI run of 5d54368) |
| C a side at vtune 1.5 V (var_cmin_ff) | 120.1 fF | 153.2 fF at tt, 158.1 at ss_cold, 151.2 at ff_hot | var_ceff |
| Span a side (var_span_ff, at least 110 fF) | 139.9 fF | 135.9 fF at tt, 141.2 at ss_cold, 126.8 at ff_hot | var_ceff |
| Varactor area | | 1846 um2 (48.61 x 37.98 um) | signoff run signoff/tank.toml --only drc,lvs,pex |
| Varactor wiring capacitance | | 214.2 fF | same run |

The schematic figures are from one run at tt with `signoff sim ... --schematic`. The side-to-side difference (var_side_diff_ff) is under 0.002 fF in every extracted run. The band overlap at ss_cold with the 43 fF bank step needs about 130 fF a side, and the extracted layout keeps 141.2 fF there.

Extraction adds about 30 fF a side at both ends of vtune. Each gate node carries 23.1 fF to vtune, from its poly, gate lines and straps to the diffusion columns and rings around them, and 13.2 fF to vss from the bottom plate. The tank sees this through C_v. Each tank node carries 45.4 fF to its own gate, 2.7 fF to vss and 0.8 fF to the other tank node. The 45.4 fF is met4 over met3 across the whole plate (0.09 fF/um2 on 502 um2 of top plate), and a trial extraction without the met4 riser (not kept) still gave 45.2 fF. Magic adds it on top of the MIM device although the capm lies between the two plates, so the extracted runs most likely see C_v about 4% larger than the silicon will. The span loses 4.0 fF at tt against the schematic.

The chain bench at tt, with both the core and the varactor extracted through a copy of signoff/vco.toml in build/ (parasitics "c"), gives 2.3995 GHz and 1.6751 Vpk. The same bench with only the core extracted, run on the same netlists, gives 2.4217 GHz and 1.6764 Vpk, so the varactor's wiring costs 22 MHz. The stress bench at tt with the same copy resolves its probes on xvco.xvar.gatep and xvco.xvar.gaten, and gives a varactor peak of 1.880 V. The other benches were not run on the extracted varactor.

## Reference, DAC and buffer layouts

The three small leaves are drawn by layout/vref.py, layout/bias_dac.py and layout/buffer.py, which `make layout` calls through layout/draw.py. Each has one row of its own in signoff/tank.toml, on its C-only extraction.

vco_vref (23.81 x 31.44 um) is one row of eight res_high_po units of W = 1.41 um and L = 1.57 um with a dummy at each end. The five upper units sit among the three lower ones in the order a b a a b a b a, which puts their centroids at 3.4 and 3.67 against the row's 3.5. The series joints run on two m2 tracks over the heads on each side. The diode (four fingers of L = 4 um in one row) and the foot switch lie side by side under the 22 x 22 um filter MIM, wired in li, m1 and m2 below its met3 bottom plate, and the bottom plate reaches the switch's ring past the MIM's left edge, since Magic allows no via2 under the capm. The MIM over the devices is why the cell's wiring capacitance went from 71 to 127 fF, all of it on nets that a low impedance drives. The bench (vref_level) raises en at 5 ns, reads vvar once it has settled, then steps vdd up by 50 mV and reads it again.

vco_bias_dac (110.00 x 23.34 um) holds the 43 units of the string (17 upper, 12 fixed lower, and 8, 4 and 2 switched) in two rows of one orientation with a dummy at each end of each row, all res_high_po 2.85 x 1.0 um. The switched segments are adjacent at the grounded end of the lower row, smallest at the bottom where its switch has the most gate drive. The three code switches and their inverters sit in a strip under the rows, the W = 30 header is turned into the room left of the upper row, and the vbn filter MIM stands at the right end. The bench (dac_codes) steps through the eight codes from the disabled string.

vco_buffer (19.26 x 24.46 um) is drawn as two halves mirrored about the tank axis, with its tank buses in line with the core's (2 um wide, 2.5 um either side of the axis). In each half the series and shunt MIMs share one met3 bottom plate, which is the stage's gate, and the folded 56 kohm R_b and the stage's gate line meet on a tee under it. The load resistor stands above the stage. The reference resistor lies on the axis between the two R_b under one implant, with the bias and enable rows above it. The bench (buffer_out) drives the tank ports with a 1.6 V differential 2.44 GHz sine through 350 ohm a side, half the tank's Rp, and the outputs drive the CML divider.

The rows below are from the CI run of 5d54368 (signoff/tank.toml, every leaf on its extraction). vvar stays within 0.62% of its design line, and codes 3 and 4 within 0.4% and 0.5%.

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco_vref | vvar against its design line 1.218 V + 0.475 (vdd - 1.8 V) (vref_level) | within 1% | 1.2183 V, +0.03% | 1.1782 V, +0.25% | 1.2685 V, +0.62% |
| vco_vref | d vvar / d vdd over a 50 mV step (vref_slope) | at most 0.55 | 0.474 | 0.458 | 0.491 |
| vco_bias_dac | vbn over vdd at code 3, design 18/35 (dac_code3) | within 1% | 0.5130 | 0.5123 | 0.5145 |
| vco_bias_dac | vbn over vdd at code 4, design 20/37 (dac_code4) | within 1% | 0.5409 | 0.5397 | 0.5431 |
| vco_bias_dac | Least rise of vbn from one code to the next (dac_monotonic) | above 0 | 30.2 mV | 29.3 mV | 30.1 mV |
| vco_buffer | Output into the divider's clock input (buffer_swing) | at least 400 mVpp | 1755 mVpp | 1883 mVpp | 1649 mVpp |

| Block | Area | Wiring capacitance | Run |
|---|---|---|---|
| vco_vref | 748.5 um2 (23.81 x 31.44 um) | 127.5 fF | signoff run signoff/tank.toml in the CI run of 5d54368 |
| vco_bias_dac | 2567 um2 (110.00 x 23.34 um) | 162.0 fF | same run |
| vco_buffer | 471.2 um2 (19.26 x 24.46 um) | 41.8 fF | same run |

## Every leaf in the macro benches

signoff/vco.toml gives all six drawn leaves their layout (core, varactor pair, bank, vvar reference, bias DAC and buffer), so every macro bench and the model bench simulate them from their C-only extraction. Only the inductor, a lumped model that is not drawn, stays a schematic. signoff therefore ends each run with "Schematic of vco_inductor" and labels every row "on the schematic". Each drawn leaf has lost its estimated wire loads in the macro netlist. The top-level tank buses and outputs first stood there as an estimate (30 fF a tank node, 10 fF an output). With the macro drawn they are the extracted loads of bench/top_wiring.sp (The drawn macro, below).

The benches measure the switch terminals of bank units 0 and 3, the first units of band0 and band2, so one is on while the other is off. They used to probe one level into the bank unit, as v(xvco.xbank.xu0.a). With the bank extracted that net is named xvco.xbank.xu0_a, signoff sim passed the probe on as written, and the tune, startup and stress benches stopped on an unknown vector. vco_bank now brings every unit's terminals up as its own nets a0 to a6 and b0 to b6, named in the schematic and as text on the drawing, and the benches probe v(xvco.xbank.a0) and so on, which resolves on both. The names also let netgen tell the units of one band apart. The tune, startup and stress decks share one probe list (bench/probe_save.sp and bench/probe_vectors.sp).

The bank unit's bias-select nfet (XMg) tied an on unit's bias node to ground, which the on-state pull-downs already do at the terminals through the 80 kohm resistors. We removed it. The stress rows and the bank rows hold without it (figures in the README). bench/char/kick_noise.sp no longer repeats the centring MIM and the wire loads by hand, it takes them from the macro netlist.

With every leaf extracted, the bank's switch-terminal wiring enters the macro benches for the first time, about 36 fF differential in band 0 where every unit is off, and the top of the range fell by about 66 MHz. We trimmed the centring MIMs from 19.2 to 18.65 um (see the design failures below). The two ends of the range, with margin to the specification's 2.36 and 2.52 GHz:

| Corner | Band 7 at vtune 0.2 V | Margin | Band 0 at vtune 1.5 V | Margin | Run |
|---|---|---|---|---|---|
| tt | 2.1954 GHz | 164.6 MHz | 2.6600 GHz | 140.0 MHz | tune, CI run of 71dfbbc |
| ss_cold | 2.0977 GHz | 262.3 MHz | 2.5780 GHz | 58.0 MHz | tune, CI run of 71dfbbc |
| ff_hot | 2.3021 GHz | 57.9 MHz | 2.7500 GHz | 230.0 MHz | tune, CI run of 71dfbbc |
| ss_hot_1v71 | 2.0988 GHz | 261.2 MHz | 2.5713 GHz | 51.3 MHz | make crossings on 3b647be |
| ff_hot_1v71 | 2.3110 GHz | 49.0 MHz | 2.7660 GHz | 246.0 MHz | make crossings on 3b647be |
| ff_cold_1v89 | 2.0869 GHz | 273.1 MHz | 2.5552 GHz | 35.2 MHz | make crossings on 3b647be |
| ss_cold_rc_low | 2.3177 GHz | 42.3 MHz | 2.7821 GHz | 262.1 MHz | make crossings on 3b647be |
| ff_hot_rc_high | 2.0893 GHz | 270.7 MHz | 2.5576 GHz | 37.6 MHz | make crossings on 3b647be |

The crossing rows above were run with the tune bench's earlier 5 ps step and the centring MIMs at 18.65 um. The drawn macro's figures, at the 8 ps step, are under The drawn macro and Crossing runs.

To keep CI within its time, three benches were shortened after the crossing runs, each checked against the longer run. The startup bench seeds the tank with a held random current (trrandom) whose hold time is now 100 ps, where at 50 ps the eight bands took 1.31 times the CPU at tt for the same t90 within 1 ns (startup at tt, both runs here). It runs 200 ns in place of 300 ns. The 300 ns runs of the first CI run of 72b1723, cut at 200 ns, gave the same t90 in all 24 runs, the final amplitude within 0.03% and the envelope deviation within 0.35 points. The tune and kvco benches run at an 8 ps step in place of 5 ps, over the 19 to 30 ns window, and read every frequency about 0.08% lower with the amplitude within 0.01% (bands 0 and 1 at tt, the model bench's oscillator deck). The crossing runs of 3b647be in the table above were made before all three changes, and those under Crossing runs after them.

## The drawn macro

gotailless_vco is drawn by layout/macro.py as one cell of 188.5 x 132.8 um (the datasheet, Layout, has the picture and the pins). The bank's met5 buses are the tank spine. Every other tank block stands on them from above with its two buses 5 um apart on its own axis, so tankn drops straight onto the upper bus on met5 and tankp passes under it on met4 to the lower one. Where that drop crosses the bank, it falls on a unit's centre or a unit boundary, clear of the units' own met4 risers. The varactor's tank stubs are at its top edge, next to vvar, so its buses run down over its own coupling MIMs on met5 to the spine, and vvar comes straight down from the reference above without crossing tank metal. vtune leaves the varactor's well strip at its left end, away from the tank buses.

The macro's schematic now holds only what is drawn, the six leaves and the two centring MIMs, and signoff/macro.toml checks it alone (DRC in the KLayout deck and Magic, LVS, extraction, the LEF) and runs one row on its full extraction. That row, tuning_ends, takes band 7 at vtune 0.2 V and band 0 at 1.5 V from a two-point deck (bench/macro/tuning_ends.sp) that probes only the macro's pins, with the inductor on tankp and tankn as in every other bench.

The benches of signoff/vco.toml still run the schematic macro with each leaf extracted on its own. What the macro's extraction has beyond its leaves' own comes in as fixed loads from bench/top_wiring.sp, which `make top-wiring` writes from the extraction of the macro and of its four leaves with a tank or output pin. It holds about 39 fF from tankp and 37 fF from tankn to ground, 7.6 fF between them and 6 fF on each output. About 32 fF of each tank figure is the centring MIM's own plate fringe (29 fF to its bottom plate and 3 fF to the substrate, in an extraction of the top level alone), which the MIM model leaves out. The buses, drops and coupling to the other blocks make the rest.

With those loads the ends of the range agree between the two views. At tt the tune bench of signoff/vco.toml gives 2.1970 and 2.6629 GHz and the macro's own deck on its full extraction 2.1972 and 2.6631 GHz (tune and tuning_ends at tt, CI run of 5d54368). The tuning-ends deck at the six crossings (`make macro-crossings`, on 5d54368) keeps at least 40.3 MHz above 2.52 GHz and 44.3 MHz below 2.36 GHz:

| Crossing | Band 7 at vtune 0.2 V | Band 0 at vtune 1.5 V | Least margin |
|---|---|---|---|
| ss_hot_1v71 | 2.1005 GHz | 2.5740 GHz | 54.0 MHz |
| ff_hot_1v71 | 2.3092 GHz | 2.7634 GHz | 50.8 MHz |
| ff_cold_1v89 | 2.0889 GHz | 2.5603 GHz | 40.3 MHz |
| ff_cold_1v71 | 2.3081 GHz | 2.7748 GHz | 51.9 MHz |
| ss_cold_rc_low | 2.3157 GHz | 2.7774 GHz | 44.3 MHz |
| ff_hot_rc_high | 2.0922 GHz | 2.5605 GHz | 40.5 MHz |

## Model

The model bench (`model` in signoff/vco.toml, command `python3 model/bench.py`) builds the tank at each corner from drive runs of the blocks through the cells that signoff gives it, so every drawn leaf is its extraction. Each drive run holds the block's tank ports in antiphase at 2.44 GHz about a common mode, and the fundamental of the differential current over the last 8 settled cycles gives Y_d = G + jwC. The drive runs are the core at codes 3 and 4 at five amplitudes (1.2 to 2.0 V differential peak), each also with vbn and with the pfet gates 20 mV either side of their value, its common mode floating on a 2 pF bench capacitor so that the core sets it as in the oscillator; the varactor pair with vco_vref at seven vtune points and four amplitudes; the bank with all units off and all on, which gives the unit on and off (the bank is taken as 1, 2 and 4 units); the buffer; and the inductor and the macro's own tank loads (centring MIMs, wire loads, read from netlist/gotailless_vco.sp) by .ac from 1.8 to 9.6 GHz.

The frequency is where Im Y_d is zero, which is f = 1/(2 pi sqrt(L C)) with C the sum of the blocks' capacitance, and the amplitude is where the core's negative G(A) meets the tank loss. We balance the third harmonic as well. The core runs are repeated with a 4% third harmonic at 0 and 90 degrees, which gives its third-harmonic current and how a third-harmonic voltage moves its fundamental current. The model sets the tank's 3f voltage from these and the tank's admittance at 3f, and then solves the fundamental. At each corner it is compared with 24 oscillator runs of the macro (bench/tune.sp's deck stopped at 30 ns, frequency from the last 20 cycles). In the CI run of 5d54368 the worst error is 0.150% at tt, 0.199% at ss_cold and 0.147% at ff_hot (band 0, vtune 0.85 V at tt and ss_cold, 1.5 V at ff_hot), and the amplitude is within 0.81%. The oscillator runs use the tune bench's 8 ps step, which reads the frequency about 0.08% low, and at 5 ps the worst error at tt was 0.069% (model at tt, run here).

The phase noise is an estimate. Charge-injection runs at the 2.44 GHz point (the band whose vtune lies nearest mid-range) put 16 small differential charge steps into the oscillator, 6.6 cycles apart so that their phases fill the cycle,, each giving a phase step read from the zero crossings before and after it, and a twin run with no charge takes out the steps that the settling frequency leaves. A Fourier fit to third order gives the ISF h(x). Quasi-static .noise runs at 16 phases of the cycle hold the tank nodes at their voltages from the run and the gate nodes through 1 H, and read the differential noise current into the tank at 2.44 GHz (white) and at 1 MHz (flicker, each finger as its own source). The white term is the cycle mean of h^2 S_d over 2 (2 pi fm)^2. A .noise run at the operating point gives the noise on the varactor and core gates at 1 MHz, which converts through Kvco and K_bias (K_bias from runs of the core with vbn 20 mV each side of its value). Those shifted runs have no third-harmonic runs of their own and take the nominal bias's, so K_bias leaves out the third harmonic's change with vbn and understates the oscillator's own slope. The gate-bias term, the common-mode flicker term and the sum are optimistic for that reason.

The core pairs' own flicker noise also reaches the frequency through the common mode. A common shift of the nfet gates (vbn) or of the pfet gates moves the devices' capacitance, and so the frequency, even where the waveform's symmetry leaves the ISF's DC term near zero. The model takes df/dV for each shift from the core runs with the shift (K_bias for the nfet pair, K_pgate for the pfet pair, by solving the oscillator with each shifted core), refers each pair's 1/f generators to a common shift of its gates by a .noise run of the core at its operating point (bench/model/cm_flicker.sp), and converts the density as narrow-band FM, L = K^2 S_v / (2 fm^2). The term is not averaged over the cycle.

| Term at 1 MHz (dBc/Hz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Tank and devices | -124.0 | -125.2 | -121.9 |
| Flicker through the ISF | -131.7 | -133.9 | -138.0 |
| Varactor gates (R_v -123.8, -124.2, -124.6; vvar -127.5, -128.0, -128.2) | -122.2 | -122.5 | -122.9 |
| NMOS gate bias | -137.0 | -134.6 | -141.7 |
| Common-mode flicker (nfet pair -133.5, -129.8, -139.0; pfet pair -147.7, -151.4, -150.8) | -133.4 | -129.8 | -138.7 |
| Sum | -119.4 | -119.8 | -119.2 |
| Leeson, same Q and amplitude, measured noise factor | -124.0 | -124.8 | -122.4 |

The figures are from the model bench of the CI run of 5d54368 (model estimate). The common-mode term is not under -140 dBc/Hz, so it is part of the sum, which it raises by 0.2 dB at tt and 0.5 dB at ss_cold. The nfet pair gives almost all of it, 17.2 nV/rtHz of input-referred flicker at 1 MHz at tt through K_bias of 17.3 MHz/V. The pfet pair has 2.0 nV/rtHz through K_pgate of 28.8 MHz/V.

In the CI run of 4247b71 the model bench took 443 to 468 s of ngspice CPU and 262 to 274 s of wall time a corner for the drive and oscillator runs (three at once), and 219 to 238 s and 122 to 137 s for the phase-noise runs. The shifted pfet-gate runs and the common-mode .noise run add 27 to 55 s of CPU a corner (model at each corner, run here). The fault bank_unit_weight (the fourth unit left on band1, in the schematic and the drawing) moves the model's agreement to 2.44% at tt, 2.70% at ss_cold and 2.24% at ff_hot, because the model keeps the bank's binary weighting.

Two make targets run the model outside CI through bench/model_sweeps.toml. `make phase-noise-band` gives the estimate at 2.400, 2.44 and 2.4835 GHz at the three corners, and `make model-codes` runs band 3 at vtune 0.85 V at all eight bias codes against an oscillator run at each code, with its plot doc/model_codes.png. Their tables are in the datasheet (Phase noise, Bias code), from runs on 5d54368.

## Design failures

### Varactor capacitance turned back up at high vtune

The first varactor had its gates on the tank, so its DC level was the tank common mode (0.74 to 0.95 V on the first core). Averaged over the swing its capacitance fell from vtune 0.2 V and turned back up before 1.5 V, and on the first cut the tuning went flat or reversed above 0.85 V. The gates are now AC-coupled from vvar, which is chosen from the swing-averaged C-V above.

### Varactor sized for the DC-coupled tank

The first AC-coupled sizing reused six W = 20 devices a side. With C_v at three times their capacitance they kept 203 fF a side of span at tt (char.py ceff, vvar from a 1.224 V source through 2 kohm), 100 fF differential against the 71 fF that the band overlap needs. Every device went to W = 14 and C_v with them.

### vvar too low at the fast-hot crossing

At 0.68 of vdd, vvar was 1.163 V at ff_hot_1v71 and the last 0.217 V step of the swing-averaged capacitance was only -0.7 fF, close to reversing (char.py ceff). At 0.687 of vdd (1.175 V) it was -1.9 fF, and we stopped there because of the gate-to-well stress. With the string on its diode vvar is 1.180 V there and the step is -2.3 fF.

### vvar tracked the supply too closely

Ten equal units under a W = 20 pfet header gave d vvar / d vdd of 0.707 at ss_cold (char.py vref), because the header's on-resistance falls as vdd rises. With the switch moved to the foot and the upper units 10% longer the ratio was 0.687 at every corner, until the string was put on a diode (Supply pushing over 120 MHz/V at fast, cold, low supply, below).

### Varactor gate over 1.95 V with vtune at 0 V (open at ff_cold_1v89)

DR18 in the plan's review predicted that an empty loop filter would overstress the varactor, and the stress bench confirms it. With vtune at 0 V the accumulated gate sits at vvar plus about 0.75 of the tank swing, 1.980 V gate to well at ff_hot (stress at ff_hot) and 2.036 V at ff_cold_1v89 (char.py ends), against 1.95 V. At tt it is 1.894 V. With the core and varactor extracted the stress bench read 1.967 V at ff_hot (CI run of 62251c4), and with every drawn leaf extracted it reads 1.966 V (CI run of 4247b71), with 2.029 V at ff_cold_1v89 (make crossings). None of the attempts of the next note brought this peak down without losing the top of the tuning range at the fast-hot corners. The diode under the vvar string did, because it takes vvar down by about 30 mV at 1.89 V while leaving it where it was at 1.71 V. The stress bench now reads 1.937 V at ff_hot (CI run of 5d54368), so the row is met at the three corners, and 1.932 V at ff_hot_rc_high and 1.992 V at ff_cold_1v89 (make crossings on 5d54368). The last stands in the pending list as a crossing miss.

### Kvco flat at the ends of vtune (open)

The kvco bench gives a ratio of greatest to least local Kvco of 5.67 at tt, 9.37 at ss_cold and 4.22 at ff_hot (kvco at each corner), and 30.3 at ff_hot_1v71 and 8.98 at ff_cold_1v89 (char.py ends), against 8. With the core and varactor extracted they were 5.88, 9.49 and 4.05 at tt, ss_cold and ff_hot (CI run of 62251c4), and with every drawn leaf extracted they were 5.63, 9.09 and 3.83 (CI run of 4247b71). With vvar on its diode they are 5.20, 9.13 and 4.79 (CI run of 5d54368), and 25.5 at ff_hot_1v71 and 7.90 at ff_cold_1v89 (make crossings on 5d54368). At ss_cold the bottom of the range is flat (band 7 rises 3.1 MHz from vtune 0.2 to 0.42 V) because the gate never leaves accumulation. At ff_hot_1v71 the top is flat (band 0 rises 1.7 MHz from 1.28 to 1.5 V) because the gate's negative swing reaches inversion, with holes supplied by the source and drain on vtune. The swing-averaged C-V falls only between its inversion minimum and about 0.6 V above the accumulation edge. With vvar proportional to vdd that window could not cover vtune 0.2 to 1.5 V at both 1.71 V corners and also keep vvar plus the accumulated swing under 1.95 V at 1.89 V. The diode-referred vvar takes most of the supply out of that conflict, but the flat bottom at ss_cold is set by process and temperature and remains.

Each attempt below was run on a variant netlist in build/ that was not kept. The first three were screened with the swing-averaged capacitance method of char.py ceff and a tank model fitted to the kvco bench, the others with char.py ends (the kvco and stress benches at a corner). In the 0.72 and 0.85 trials the second tap was an ideal scaled copy of vvar, so they test the bias split and not a divider.

| Attempt | Kvco ratio | Varactor peak at 1.89 V | Result |
|---|---|---|---|
| Two groups a side, 4 + 4 devices, gates at 0.74 and 0.54 vdd | reversed at ff_hot_1v71 (+5.2 fF over the last step) | 2.07 V | the low group inverts at the top |
| Two groups, 4 devices at 0.70 vdd with a 0.39 pF C_v, 3 at 0.55 vdd with 1.15 pF | reversed at ff_hot_1v71 | 1.94 V | same |
| One group of 3 devices, C_v from 10 to 28 um square, vvar 0.55 to 0.83 vdd | no size met both ends and 1.95 V | | 0.69 vdd or less left the top flat at ff_hot_1v71, 0.76 vdd or more put the gate over 1.95 V even with a 10 um C_v |
| 8 devices a side, C_v 18.5 um square (1.5 times), vvar 0.687 vdd | 12.1 at ff_cold_1v89, 39.0 at ff_hot_1v71 | 1.89 V gate to well at ff_cold_1v89 | stress met, both ends of vtune flatter |
| The same with 4 of the 8 on a second tap at 0.72 of vvar | 5.62 at ss_cold, 4.97 at ff_cold_1v89, reversed at ff_hot_1v71 (-55.5 MHz/V) | | the low group inverts at the top |
| The same with the second tap at 0.85 of vvar | 9.54 at ss_cold, 12.1 at ff_hot, reversed at ff_hot_1v71 (-32.2 MHz/V) | | worse at both ends |
| Six devices, C_v as built, vvar 0.657 vdd | 8.92 at ss_cold, 5.39 at ff_hot | 1.947 V gate to well at ff_hot | stress met at ff_hot by 3 mV, ss_cold still over 8, not run at the crossings |
| Source and drain on vss, well on vtune, vvar 0.50 vdd | 3.30 at ss_cold, 5.07 at ff_hot_1v71 | 1.891 V, well to source at vtune = vdd | meets both rows at every corner and crossing, but departs from the specification's varactor |

The last one removes the inversion edge altogether, since the channel can't invert when the source and drain sit below the gate. It met every row at tt, ss_cold and ff_hot on the schematic (tune, startup, pushing, kvco and stress at each corner, 8 mismatch samples of tune at tt), with pushing of 102.6 MHz/V at worst and the varactor Q at the top of vtune falling from about 21 to 13 at tt. The specification, however, describes the varactors with source, drain and bulk all on vtune, so we kept that connection and left both rows open. The grounded connection is the fix we would propose to the owner of the specification.

### Supply pushing over 120 MHz/V at fast, cold, low supply

The crossing runs took fast and cold only at 1.89 V, and fast at 1.71 V only at 85 C, so no run went to fast, cold and low supply, where the pushing is greatest. At ff_cold_1v71 (ff, 1.71 V, -40 C, resistors and MIMs low) the pushing bench read 120.6 MHz/V in band 3 at vtune 0.85 V (make crossings on cc193eb), against the specification's 120 MHz/V. vvar was a fixed fraction (0.687) of vdd while vtune is referred to ground, so each volt of supply moved the varactor bias 0.687 V against vtune, and the core's own share adds to it with the same sign.

The vvar string now stands on a diode-connected nfet, so vvar moves 0.46 to 0.49 V per volt of supply (vref_slope, at most 0.55). The same bench reads 95.9 MHz/V at ff_cold_1v71, and 66.9 to 95.9 MHz/V at the six crossings (make crossings on 5d54368). The row pushing_fast_cold_low_supply in signoff/vco.toml runs the bench at ff with vdd 1.71 V and -40 C in CI. The change held at its first attempt. It moved the listed Kvco spread at ss_cold from 9.09 to 9.13.

### Top of the range under 2.52 GHz after extraction

The centring MIM was first sized on the schematic (20.6 x 20.6 um, tt range 2.202 to 2.745 GHz). With the core and varactor extracted and the drawn bank's tank wiring added as a fixed load, band 0 at vtune 1.5 V fell to 2.5059 GHz at ss_cold (tune at ss_cold), under the 2.52 GHz coverage limit. The extraction added about 150 fF to each tank node (43.5 fF of core wiring, about 30 fF on the varactor and 47 fF plus 16 fF between the nodes in the bank). We shrank the centring MIM to 19.2 x 19.2 um, which gives 2.6095 GHz at ss_cold and 2.2835 GHz at the bottom of band 7 at ff_hot (tune at each corner), so both coverage rows keep about 80 MHz of margin.

### Top of the range fell again with the bank's switch wiring

With the bank run from its extraction in the macro benches, the wiring on its switch terminals entered them for the first time, about 36 fF differential in band 0 where every unit is off. Band 0 at vtune 1.5 V fell by about 66 MHz, which would have left under 1 MHz above 2.52 GHz at ff_cold_1v89 against the 2.5865 GHz of the earlier crossing run. We trimmed the centring MIMs from 19.2 to 18.65 um, about 42 fF a side. A scratch deck of the tune bench's two end points (band 7 at 0.2 V and band 0 at 1.5 V) with every leaf extracted, run at the three corners and the five crossings, gave a least margin of 35.2 MHz at the top (ff_cold_1v89) and 42.3 MHz at the bottom (ss_cold_rc_low), and the tune bench at the crossings (make crossings) gave the same ends. A smaller MIM moves margin from the bottom to the top, and 18.65 um keeps both over 20 MHz.

### Bias DAC code 3 more than 1% low

The first drawing of vco_bias_dac had a W = 20 pfet header. It dropped 33 mV at tt (operating point, schematic), and code 3 read 0.509 of vdd at ss_cold (dac_codes, schematic), more than 1% under its design ratio of 18/35. The header is now W = 30 in six fingers of 5 um, whose drop about cancels the on-resistance of the code switches under vbn, and codes 3 and 4 stay within 0.4% and 0.5% of 18/35 and 20/37 at the three corners (dac_codes, extracted).

### CI over its time with every leaf extracted

The first CI run with every leaf extracted (72b1723) took 40.4 minutes and 281 CPU-minutes, against 30 and 180, and the model bench stopped at its 10-minute time-out at all three corners. The extracted bank, DAC, reference and buffer make every macro run slower, the model bench had gained the pfet-gate runs, and it started last, after about 20 minutes, on a machine already running 16 simulations. The model bench now runs first, with its core drive runs ahead of its oscillator runs and a 20-minute time-out, the tune and kvco benches run at an 8 ps step and the startup bench 200 ns (Every leaf in the macro benches, above). The next CI run (71dfbbc) took 22.9 minutes and 169.0 CPU-minutes. We also tried ngspice's KLU solver for every run, which gave the same oscillator waveforms in about 0.88 of the CPU time (bands 0 and 1 at tt, the model bench's oscillator deck), but ngspice 45 refuses .noise with KLU, so the model's noise runs failed and it was left out.

### Top-level parasitics over the 30 fF estimate

The macro benches carried 30 fF from each tank node to ground for the top-level wiring until the macro was drawn. Its extraction, less its leaves' own, gave 40.6 fF from tankp and 38.1 fF from tankn to ground and 7.7 fF between them, with the centring MIMs at 18.65 um (make top-wiring). That is about 12 fF more differential capacitance than the estimate, which would have taken about 22 MHz off each end of the range. Most of it is the fringe of the centring MIMs' top plates, which Magic extracts beside the MIM device. The centring MIMs gave the excess up, from 18.65 to 18.30 um, and the loads were extracted again at that size. The top of the range at tt moved from 2.6600 to 2.6624 GHz (tune at tt).

### Leaf pins missed at the first LVS of the macro

The first drawing of the macro left the DAC's code and enable pins and the buffer's enable unconnected (signoff extract, LVS mismatch). Their wires landed at the centre of the bounding box of each pin's metal, which is an L there, and so missed it. The macro now lands every logic wire on the leaf's labelled pin rectangle.

### ngspice stopped at the last step of the tuning-ends deck

On the schematic leaves, the tuning-ends deck at an 8 ps step stopped with "Timestep too small" after it had written every point. With the schematic DAC every internal step ran at the 8 ps limit, and the last one fell about 1e-21 s short of 30 ns. The deck holds its maximum step at 7.99 ps, which moves the frequencies by under 0.001%. The extracted DAC does not show it.

### Band search fb counter over its period at the slow corner

The first stock-flow run of vco_band_search built the 12-bit fb counter's incrementer from the platform's half-adder map, a ripple chain that missed the 6.25 ns fb period by 0.19 ns at ss_n40C_1v60 with the 5% derate, and the flow's timing repair could not close it. The flow now leaves ADDER_MAP_FILE empty, so synthesis maps the adder itself. The setup slack at the slow corner became +1.18 ns, and the cell count rose from 1084 to about 1700 (flow/run.sh).

### Start pulse lost in the closed-loop search

In the first closed-loop run on the macro (band_search_closed, tt), the search never began. The bench released rst_n at 20 ns and gave the start pulse on the next clk cycle after 62.5 ns, but the clk-domain reset synchroniser releases the state machine only on the second clk edge after rst_n, at 78 ns, so the pulse fell inside reset. The bench now gives start after 125 ns, once both synchronisers have released and the tank has started.

### ngspice's stop logged as a failure

The closed-loop deck stops two clk cycles after done or error with ngspice's stop command, which logs "doAnalyses: pause requested" and "tran simulation interrupted". The project's log check took that for a failed analysis, and it also took the operating-point line of a node named error for an ngspice error, so all three corners read as failed although each search had ended on band 2. The command now removes that one expected stop from the log before the check, and fails on a second stop, and the done and error nodes carry a _pin suffix.

### Closed-loop search over its CPU budget

The closed-loop run with the logic under d_cosim costs far more than the plan's 650 s a corner. On a quiet machine the macro's extraction alone runs at about 0.2 s of CPU a simulated ns at a 10 ps step, and d_cosim adds about 31%, because ngspice lowers trtol to 1 for XSPICE devices and the divider's crossings reject about one step in sixteen (100 ns runs at tt with and without the logic). On a loaded machine the same run costs about twice as much. The first CI run with the band search (523fc11, window 28, 10 to 12 ps) took 39.9 minutes and 240 CPU-minutes.

Three changes followed. The deck runs at a 12 ps step, which keeps the tank within about 0.15% of its frequency at 8 ps (macro alone, band 3 at tt), a fifth of a count. The window is 26 cycles, the band settle 7 clk cycles (219 ns), and the start 109 ns after reset, so the run is 3.95 us long. The planted bank-weight fault now fails band_overlap, which reruns only the tune bench, instead of model_agreement, which reran the whole model bench (about 11 CPU-minutes a corner). With the fault, band 2 holds three units where band 1 holds one, and the tune bench at tt (extracted leaves, on a patched copy) gave a gap of -14.5 MHz between them. CI now runs about one simulation a core.

The next CI run (b2712f2) still took 35.5 minutes and 238.7 CPU-minutes, and the project's CI run of 04412be stopped the closed-loop search at two corners at its 40-minute time-out.

Three further changes brought CI within its budget. In the closed-loop deck, `set xtrtol=7` keeps ngspice's usual trtol with the logic present, since the 12 ps cap sets the step; together with KLU and bypass, a 400 ns run at tt took 72.0 s of CPU against 93.9 s, five runs side by side, and the tank's frequency moved by 0.024% (2365.00 against 2365.58 MHz at 300 to 400 ns). The whole search at ss_cold then took 783 s of user time (signoff sim, beside a signoff run of vco.toml on five jobs). Every transient deck of the macro benches and the model now uses KLU; the CI run of b80b430 gave every figure of the datasheet's table of rows as the CI run of 4247b71 did, but for the start-up envelope, 1.270% at band 4 against 1.33% at band 7 (ss_cold, a noise-seeded start). The .noise runs keep the default solver, which ngspice 45 needs. CI runs two lanes: the macro's configuration on four jobs with the closed-loop runs first, then the drawn blocks', beside the macro benches' configuration on five. The claim above that a loaded machine doubles a run's CPU time did not hold in a short test: twelve copies of the 400 ns run on the 8 cores took 72.4 to 75.5 s of user time each, against 73.6 s alone. CI runs on clean clones of b80b430, 86c3788 and 1921ae4, with the same jobs on 8 cores, took 23.4, 26.1 and 27.0 minutes and 138.4, 157.6 and 162.4 CPU-minutes. Six jobs for the macro benches' configuration in place of five (94f1d90) took 23.8 minutes and 170.5 CPU-minutes: the closed-loop runs, sharing the cores with ten simulations, took about 20 minutes each, and the whole run's user time was higher, so the CI script keeps five.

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

### Model frequency high without the third harmonic

With the core driven by a plain sine, the model ran 0.2 to 0.78% above the oscillator runs, worst at ff_hot in band 0. Driving the whole macro with the oscillator's own first, third and fifth harmonics gave Y_d = 0 at the measured frequency, so the blocks added up and the drive waveform was what differed. The tank's third harmonic adds about 8.6 fF of effective core capacitance there. The core runs now carry a third harmonic at two phases and the model balances it, which took the worst error to 0.104%.

### ISF steps from the settling frequency

At ss_cold the oscillator period still drifts by about 0.5 ps over the 46 ns of the injection run, as the varactor gates settle, and the fitted steps read a false step of about 4% of the real ones. Each injection run now has a twin with no charge whose steps are subtracted, and the run fails if the twin's steps exceed 10% of the real ones. The ISF's DC term at ss_cold went from -0.024 to +0.002 of its peak.

### Bank on/off ratio below 4 after extraction

The drawn bank gives an on/off ratio of 2.82 at tt (bank_ac, extracted), against 5.26 on the schematic. Wiring adds about 75 fF to the off bank and only 39 fF to the on bank. In the off state, a and b of each unit carry 7.3 fF between them and about 5.4 fF each to vss, in series with the two MIMs, which raises the off unit from 10 fF to about 16 fF. A further 16 fF between tankp and tankn adds to both states. The first drawing had full-height met2 bands over the switch fingers and 9.2 fF from a to b. Thin met2 strips on the edges of the diffusion took that to 7.3 fF, and narrow risers under the far bus took the tank to tank wiring from 23.7 to 16.0 fF. The rest lies mainly between the switch's interleaved finger columns and between neighbouring top plates and buses. It is still open. The schematic has 1.3 of margin above the row, and that is not enough for the switch wiring.

A third try looked for a switch and MIM size that holds both bank rows with this wiring (`python3 bench/char/char.py bank`, tt). The deck is the unit with its switch width and MIM side as parameters, the extracted terminal wiring lumped on each unit (a to b scaled with the switch width) and the bank's extracted tank wiring added. At the drawn size (40 um, 7.15 um) it gives a ratio of 2.74 and an on Q of 72, against 2.82 and 66 from the extraction, so the lumped wiring stands in well.

| Switch | MIM side | On Q | Unit step | Ratio |
|---|---|---|---|---|
| 20 um | 7.15 um | 35.9 | 42.7 fF | 3.64 |
| 24 um | 8 um | 33.9 | 54.1 fF | 4.03 |
| 30 um | 7.15 um | 54.1 | 39.9 fF | 3.10 |
| 40 um | 7.15 um | 72.2 | 37.4 fF | 2.74 |
| 40 um | 9 um | 44.4 | 65.9 fF | 3.82 |
| 60 um | 9 um | 66.4 | 60.6 fF | 3.11 |

None of the 24 sizes (switch 20 to 60 um, MIM 6.5 to 9 um) reaches a ratio of 4 with an on Q of 50, and a ratio of 4 comes only with a MIM that makes the step 54 fF or more, which the frequency plan cannot take. The bank's fixed tank wiring (16 fF across and 46.5 fF a side, about 39 fF differential) sits in both states, so at the plan's 43 fF step the off unit would have to stay under about 8.7 fF with its wiring. The schematic off unit alone is 10 fF. The row stays open with its best drawn figure (2.64 at ff_hot).
