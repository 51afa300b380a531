# gotailless-vco datasheet

gotailless-vco is a 2.4 GHz LC VCO hard macro on SKY130 (sky130A) for the fractional-N synthesizer of a 2.4 GHz wireless microcontroller. It is a tail-less complementary cross-coupled pair on a 5 nH tank, tuned by AC-coupled pfet accumulation varactors and a 3-bit switched MIM bank. The nfet gates are AC-coupled and biased from a 3-bit DAC, so each capacitor band runs at its own bias code. A pseudo-differential buffer drives the clock input of a CML divide-by-2. The macro is drawn as one block of 188.5 x 132.8 um, and the 5 nH tank inductor is placed outside it, between its tankp and tankn pins. The design history and the reasons for the sizes are in the design notes.

Unless a figure says otherwise, it comes from the CI run of commit 5d54368 (`signoff run signoff/vco.toml`, benches under `bench/`, measured by `measure/`, the model under `model/`). In that run every drawn leaf (core, varactor pair, bank, vvar reference, bias DAC and buffer) is simulated from its C-only extraction. Only the inductor, a lumped model that is not drawn, is a schematic, and for that reason signoff reports these figures "on the schematic". The phase noise and the tuning curves drawn dashed come from the model, which is built from drive runs of the same extracted blocks at each corner.

| Corner | Process | vdd | Temperature | Resistors and MIMs |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 85 C | low |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V), ground |
| en | input | enable, active high. Low pulls the nfet gate bias to ground and turns off the DAC string, the bank reference, vvar and the buffer bias |
| band0..band2 | input | capacitor band, the number of bank units switched in. Band 0 is the top band and band 7 the lowest |
| bias0..bias2 | input | nfet gate-bias code, 0.42 (code 0) to 0.60 (code 7) of vdd. Each band has one fixed code, below |
| vtune | input | varactor control from the loop filter, 0.2 to 1.5 V. Frequency rises with vtune in every band |
| outp, outn | output | buffer outputs into the clock input of the divider |
| tankp, tankn | analog | the two ends of the tank inductor, which is placed outside the macro |

The inductor is the lumped model of `netlist/vco_inductor.sp` (5 nH, series loss for a Q of 10 at 2.44 GHz, 20 fF from each end to the substrate), and every bench connects it between tankp and tankn. In the benches every logic pin is driven from 0 V or vdd through 1 kohm, vtune through 1 kohm with 10 pF to ground, and the outputs drive the CML divider of `bench/cml_div2.sp` on its own supply. The pins' places are under Layout.

## Band and bias code

The synthesizer selects a band and always applies that band's bias code from the table. The codes are fixed at design and no part is trimmed. Each is the lowest code that starts within 100 ns at ss_cold while the next lower code still starts, so a one-step shift of the DAC leaves the band running. The low bands have the lossiest tank and take the higher code.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Bias code | 3 | 3 | 3 | 3 | 3 | 4 | 4 | 4 |

## Summary

The worst of the three corners is given with the corner where it falls. The limits are the specification's, except the tuning-slope, Kvco and stress rows, which are the project's own.

| Parameter | Conditions | Limit | Worst | Corner |
|---|---|---|---|---|
| Lowest frequency | band 7, vtune 0.2 V | at most 2.36 GHz | 2.3025 GHz | ff_hot |
| Highest frequency | band 0, vtune 1.5 V | at least 2.52 GHz | 2.5827 GHz | ss_cold |
| Overlap of adjacent bands | vtune 0.2 to 1.5 V | at least 10 MHz | 28.8 MHz | ss_cold |
| Overlap of adjacent bands, 8 mismatch samples | tt | at least 10 MHz | 32.9 MHz | tt |
| Buffer output into the divider | every band and vtune point | at least 400 mVpp | 1695 mVpp | ss_cold |
| Buffer output into the divider, 8 mismatch samples | tt | at least 400 mVpp | 1680 mVpp | tt |
| Start-up, en to 90 % of the final amplitude | every band at its code | at most 150 ns | 77.5 ns (band 4) | ss_cold |
| Envelope deviation after start-up | every band at its code | at most 5 % | 1.29 % (band 7) | ss_cold |
| VCO over divider frequency | band 3, vtune 0.85 V, CML divider | 1.99 to 2.01 | 2.000 | every corner |
| Supply current | band 7, code 4 | at most 9 mA at tt | 3.71 mA | tt |
| Supply current (stretch) | band 0, code 3 | at most 4 mA at tt | 3.33 mA | tt |
| Supply pushing | band 3, vtune 0.85 V | at most 120 MHz/V | 79.6 MHz/V | ff_hot |
| Supply pushing at ff, 1.71 V, -40 C | band 3, vtune 0.85 V, resistors and MIMs low | at most 120 MHz/V | 95.9 MHz/V | ff, 1.71 V, -40 C |
| Least rise of f over half the vtune range | every band | at least 10 MHz | 21.7 MHz | ss_cold |
| Local Kvco, least | bands 0 and 7, seven points | above 0 | 13.7 MHz/V | ss_cold |
| Local Kvco, greatest over least | bands 0 and 7, seven points | at most 8 | 9.13, missed | ss_cold |
| Peak device voltage | every band and vtune point | at most 1.95 V | 1.915 V | ff_hot |
| Peak device voltage during start-up | every band | at most 1.95 V | 1.914 V | ff_hot |
| Peak device voltage | band 0, vtune at 0 V and at vdd | at most 1.95 V | 1.937 V | ff_hot |
| Phase noise at 1 MHz from 2.44 GHz, model estimate | worst corner | at most -108 dBc/Hz (stretch -114) | -119.2 dBc/Hz | ff_hot |
| Phase noise at 1 MHz, 2.400 to 2.4835 GHz, model estimate | make phase-noise-band | | -118.8 dBc/Hz (2.4835 GHz) | ff_hot |
| Model against transistors, frequency | every band at 0.2, 0.85 and 1.5 V | at most 1 % | 0.199 % | ss_cold |

## Tuning

![Frequency against vtune](tuning.png)

The tune bench runs every band at vtune 0.2, 0.85 and 1.5 V, each point for 30 ns at an 8 ps step from the operating point after a 2 mA, 200 ps kick into the tank, and takes the frequency from the last 20 cycles of the differential tank. At this step the frequencies read about 0.08 % (2 MHz) under a 5 ps step. The kvco bench sweeps bands 0 and 7 in seven points over the same range. The grey strip is the 2.36 to 2.52 GHz window that the specification asks to cover. The dashed lines are the model's curves from the model bench of the same CI run, built from drive runs of the blocks at each corner. At the 24 points of each corner the model is within 0.150 % of the transistors at tt, 0.199 % at ss_cold and 0.147 % at ff_hot (model_agreement, at most 1 %), and its tank amplitude within 0.81 %.

| Band | tt 0.2 V | tt 0.85 V | tt 1.5 V | ss_cold 0.2 V | ss_cold 0.85 V | ss_cold 1.5 V | ff_hot 0.2 V | ff_hot 0.85 V | ff_hot 1.5 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.5495 | 2.6013 | 2.6629 | 2.4696 | 2.5074 | 2.5827 | 2.6387 | 2.6995 | 2.7497 |
| 1 | 2.4891 | 2.5373 | 2.5952 | 2.4053 | 2.4400 | 2.5105 | 2.5821 | 2.6391 | 2.6865 |
| 2 | 2.4335 | 2.4785 | 2.5331 | 2.3464 | 2.3784 | 2.4447 | 2.5296 | 2.5832 | 2.6282 |
| 3 | 2.3803 | 2.4223 | 2.4740 | 2.2905 | 2.3200 | 2.3825 | 2.4789 | 2.5295 | 2.5722 |
| 4 | 2.3309 | 2.3703 | 2.4193 | 2.2388 | 2.2662 | 2.3253 | 2.4317 | 2.4795 | 2.5201 |
| 5 | 2.2825 | 2.3189 | 2.3657 | 2.1888 | 2.2137 | 2.2692 | 2.3853 | 2.4298 | 2.4690 |
| 6 | 2.2388 | 2.2731 | 2.3176 | 2.1435 | 2.1667 | 2.2195 | 2.3431 | 2.3854 | 2.4228 |
| 7 | 2.1970 | 2.2293 | 2.2718 | 2.1003 | 2.1220 | 2.1723 | 2.3025 | 2.3427 | 2.3785 |

Frequencies are in GHz (tune bench at each corner). Adjacent bands overlap by 33.0 to 45.8 MHz at tt, 28.8 to 41.0 MHz at ss_cold and 35.4 to 47.8 MHz at ff_hot, and the least overlap is always between bands 6 and 7. The differential tank amplitude at vtune 0.85 V runs from 1.743 V in band 0 to 1.624 V in band 7 at tt, from 1.541 to 1.369 V at ss_cold and from 1.900 to 1.801 V at ff_hot.

![Local Kvco in bands 0 and 7](kvco.png)

Kvco peaks in the middle of the vtune range and falls towards both ends. The loop must stay stable over this spread.

| Corner | Band 0, least and greatest | Band 7, least and greatest | Greatest over least |
|---|---|---|---|
| tt | 41.7, 121.5 MHz/V | 23.4, 81.2 MHz/V | 5.20 |
| ss_cold | 23.0, 125.1 MHz/V | 13.7, 82.8 MHz/V | 9.13 |
| ff_hot | 32.5, 117.6 MHz/V | 24.5, 80.4 MHz/V | 4.79 |

The flat bottom at ss_cold (band 7 rises 3.0 MHz from vtune 0.2 to 0.42 V) is where the varactor gate stays in accumulation over the whole swing. The ratio misses the project's limit of 8 there. The design notes explain why (Kvco flat at the ends of vtune).

## Start-up

![Start-up at ss_cold](startup.png)

The startup bench holds en low, raises it at 5 ns with a 100 ps edge and runs 200 ns at vtune 0.85 V. The oscillation grows from a seeded random current across the tank whose density is the tank's own thermal noise (4kT/Rp). The plot shows the slowest band at the slowest corner, and t90 is counted from the en edge to the first cycle whose amplitude reaches 90 % of the final value.

| Band | t90 at tt | t90 at ss_cold | t90 at ff_hot | Envelope deviation, worst corner |
|---|---|---|---|---|
| 0 | 30.5 ns | 61.0 ns | 17.9 ns | 0.85 % (ff_hot) |
| 1 | 31.9 ns | 65.4 ns | 18.1 ns | 0.96 % (ss_cold) |
| 2 | 32.5 ns | 68.2 ns | 19.1 ns | 1.06 % (ss_cold) |
| 3 | 34.0 ns | 71.3 ns | 19.3 ns | 1.08 % (ss_cold) |
| 4 | 34.7 ns | 77.5 ns | 19.9 ns | 1.15 % (ss_cold) |
| 5 | 30.7 ns | 56.5 ns | 18.9 ns | 1.05 % (ss_cold) |
| 6 | 31.4 ns | 60.1 ns | 19.9 ns | 1.16 % (ss_cold) |
| 7 | 32.2 ns | 61.7 ns | 20.2 ns | 1.29 % (ss_cold) |

Bands 4 and 5 differ because band 5 runs at the higher code. The varactor gates settle from vdd to vvar after en, so the frequency moves slightly after the amplitude has settled. 100 ns after en it is within 2.5 MHz of the tune bench's figure at vtune 0.85 V in every band at every corner.

## Supply current

The idd bench takes the time-weighted mean of the supply current over the second half of a 40 ns run at tt, with the divider on its own supply, so the figure is the macro's alone (core, buffer, DAC string, bank reference and vvar divider).

| Condition | Supply current at tt |
|---|---|
| Band 7, code 4 | 3.71 mA |
| Band 0, code 3 | 3.33 mA |
| en low | 5.6 nA |

The model bench's oscillator runs (the same macro, kicked from the operating point, 30 ns) give the current of every band at vtune 0.85 V and at each corner. They agree with the idd bench within 0.01 mA at tt.

![Supply current per band](supply_current.png)

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 3.33 | 3.37 | 3.42 | 3.46 | 3.50 | 3.64 | 3.68 | 3.71 |
| ss_cold | 2.73 | 2.76 | 2.80 | 2.82 | 2.85 | 2.96 | 2.98 | 3.01 |
| ff_hot | 4.06 | 4.11 | 4.16 | 4.20 | 4.25 | 4.42 | 4.47 | 4.51 |

Currents are in mA. The step between bands 4 and 5 is the change from code 3 to code 4.

## Supply pushing

The pushing bench runs band 3 at vtune 0.85 V with vdd 50 mV below and above the corner's supply. The frequency falls as vdd rises.

| Corner | Pushing |
|---|---|
| tt | -76.7 MHz/V |
| ss_cold | -57.6 MHz/V |
| ff_hot | -79.6 MHz/V |
| ff, 1.71 V, -40 C, resistors and MIMs low (pushing_fast_cold_low_supply) | -95.9 MHz/V |

Part of it comes through the varactor and the rest is the core's own, through its junction and gate capacitance and the amplitude. vtune is referred to ground, while vvar moves 0.46 to 0.49 V per volt of vdd (vref_slope, in the leaves' table under Layout), so the varactor's share falls as vvar's dependence on the supply does. The pushing is greatest with fast transistors, cold and at low supply, and CI runs that case as its own row. At the six crossings it is 66.9 to 95.9 MHz/V (Crossing runs, below).

## Phase noise

The phase noise is a model estimate, labelled as one. ngspice has no periodic noise analysis and its devices are silent in transient, so the model weights each noise source by the impulse sensitivity function (ISF) that transient charge-injection runs give, together with the tank loss. The terms below are at 1 MHz offset from 2.44 GHz. The low-frequency terms convert through the varactor and through the bias sensitivity that the model measures at each corner. The tank and device term is compared with a Leeson calculation worked by hand from the same tank Q and amplitude, and the two must agree within 3 dB.

The model takes the band and vtune that give 2.44 GHz at each corner (the band whose vtune sits nearest the middle of the range), and runs the macro there.

| Operating point | tt | ss_cold | ff_hot |
|---|---|---|---|
| Band, code, vtune | 3, 3, 0.998 V | 1, 3, 0.807 V | 5, 4, 0.941 V |
| Tank amplitude, differential peak | 1.698 V | 1.522 V | 1.843 V |
| Tank Q (everything but the core) | 9.30 | 9.44 | 9.17 |
| Kvco | 101.2 MHz/V | 106.1 MHz/V | 89.0 MHz/V |
| K_bias (per volt on vbn, understated, see below) | 17.3 MHz/V | 24.9 MHz/V | 9.6 MHz/V |
| K_pgate (per volt on both pfet gates) | 28.8 MHz/V | 20.9 MHz/V | 20.8 MHz/V |
| Noise factor (all white noise over the tank loss's own) | 5.63 | 4.87 | 7.81 |
| ISF rms, and its DC term, against an ideal tank | 0.717, 0.0006 | 0.715, -0.0003 | 0.721, 0.0011 |

| Term | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Tank and devices | tank loss and core device noise, weighted by the ISF | -124.0 | -125.2 | -121.9 |
| Flicker | core device flicker noise through the ISF's DC term | -131.7 | -133.9 | -138.0 |
| Varactor gates | every source on the two varactor gates | -122.2 | -122.5 | -122.9 |
| of which R_v | the two gate resistors, each on its own half | -123.8 | -124.2 | -124.6 |
| of which vvar | the gate reference, on both halves | -127.5 | -128.0 | -128.2 |
| NMOS gate bias | R_b and the DAC, through K_bias | -137.0 | -134.6 | -141.7 |
| Common-mode flicker | each core pair's own flicker through a common shift of its gates | -133.4 | -129.8 | -138.7 |
| of which nfet pair | through K_bias | -133.5 | -129.8 | -139.0 |
| of which pfet pair | through K_pgate | -147.7 | -151.4 | -150.8 |
| Sum | tank and devices, flicker, varactor gates, gate bias and common-mode flicker | -119.4 | -119.8 | -119.2 |
| Leeson | same tank Q and amplitude, with the measured noise factor | -124.0 | -124.8 | -122.4 |

All values are in dBc/Hz, from the model bench at each corner in the same CI run. The specification asks for at most -108 dBc/Hz at the worst corner, and -114 dBc/Hz as a stretch, and the worst corner is ff_hot at -119.2 dBc/Hz. The tank and device term agrees with Leeson within 0.6 dB at every corner. The plan's Leeson figure of -126.2 dBc/Hz at tt assumed a noise factor of 3, while the core's own noise at its operating point gives 4.9 to 7.8. The varactor gates give the largest single term, mostly from the two R_v, so a smaller R_v is the first lever if the noise must come down. The ISF flicker term stays low because the waveform is symmetric (the ISF's DC term is at most 0.0011 of an ideal tank's peak), and the common-mode flicker term, which that symmetry does not cancel, is -129.8 dBc/Hz at worst (ss_cold). It is not under -140 dBc/Hz, so the sum carries it.

The common-mode flicker term takes each core pair's own 1/f noise, referred to a common shift of that pair's gates by a .noise run of the core at its operating point, through the frequency's slope against such a shift. The slope for the nfet pair is K_bias, from core runs with vbn 20 mV either side of its value, and for the pfet pair K_pgate, from core runs whose pfet gates sit 20 mV either side of their tank node. The model solves the shifted cores with the nominal bias's third-harmonic tables, so K_bias leaves out how the third harmonic changes with vbn and understates the oscillator's own slope. The NMOS gate-bias term, the common-mode flicker term and the sum are optimistic for that reason. This path is apart from the ISF's DC term, because a common shift of the gates moves the devices' capacitance and so the frequency, whatever the waveform's symmetry. At 1 MHz the nfet pair's input-referred flicker is 17.2 nV/rtHz and the pfet pair's 2.03 nV/rtHz at tt, and the nfet pair gives almost all of the term.

The estimate at the bottom, middle and top of the ISM band comes from `make phase-noise-band` (bench/model_sweeps.toml, the model bench's blocks and estimate at each frequency, run on 5d54368 with the same netlists as the CI run). Each frequency takes the band whose vtune sits nearest mid-range.

| Corner | Frequency | Band, code, vtune | Amplitude | Phase noise at 1 MHz | Tank and devices | Flicker | Varactor gates | Gate bias | Common-mode flicker |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4000 GHz | 3, 3, 0.577 V | 1.686 V | -120.9 | -124.2 | -133.4 | -124.5 | -139.5 | -135.8 |
| tt | 2.4400 GHz | 3, 3, 0.998 V | 1.698 V | -119.4 | -124.0 | -131.7 | -122.2 | -137.0 | -133.4 |
| tt | 2.4835 GHz | 2, 3, 0.875 V | 1.714 V | -119.1 | -123.8 | -131.8 | -121.6 | -137.6 | -133.9 |
| ss_cold | 2.4000 GHz | 2, 3, 1.016 V | 1.501 V | -119.4 | -125.3 | -133.1 | -122.0 | -133.8 | -128.9 |
| ss_cold | 2.4400 GHz | 1, 3, 0.807 V | 1.522 V | -119.8 | -125.2 | -133.9 | -122.5 | -134.6 | -129.8 |
| ss_cold | 2.4835 GHz | 0, 3, 0.544 V | 1.542 V | -121.4 | -125.1 | -133.5 | -127.1 | -133.9 | -129.0 |
| ff_hot | 2.4000 GHz | 6, 4, 1.003 V | 1.828 V | -119.6 | -122.1 | -137.7 | -123.7 | -141.6 | -138.6 |
| ff_hot | 2.4400 GHz | 5, 4, 0.941 V | 1.843 V | -119.2 | -121.9 | -138.0 | -122.9 | -141.7 | -138.7 |
| ff_hot | 2.4835 GHz | 4, 3, 0.875 V | 1.847 V | -118.8 | -121.9 | -134.3 | -122.2 | -141.1 | -137.9 |

Phase noise values are in dBc/Hz (model estimate). The worst point across the band is -118.8 dBc/Hz at 2.4835 GHz at ff_hot, 10.8 dB inside the specification's -108 dBc/Hz.

## Bias code

![Amplitude and frequency against bias code](model_codes.png)

`make model-codes` runs the model over all eight bias codes in band 3 at vtune 0.85 V at the three corners, and compares each code with an oscillator run of the macro at that code (run on 5d54368). The core's drive runs there are 24 ns long, 8 ns more than in the model bench, because code 0 had not settled in 16 ns.

| Corner | Frequency, code 0 to 7 | Amplitude (model), code 0 to 7 | Model against the oscillator run |
|---|---|---|---|
| tt | 2.4307 to 2.4191 GHz | 1.616 to 1.723 V | -0.036 to +0.092 % in frequency, amplitude within 0.8 % |
| ss_cold | 2.3264 to 2.3178 GHz (codes 1 to 7) | 1.377 to 1.510 V | +0.027 to +0.117 % in frequency, amplitude within 0.8 % |
| ff_hot | 2.5375 to 2.5266 GHz | 1.811 to 1.883 V | -0.041 to +0.066 % in frequency, amplitude within 0.9 % |

A higher code gives more nfet current, a larger amplitude and a slightly lower frequency (about 12 MHz from code 0 to 7 at tt). At ss_cold code 0 does not oscillate, in the model or on the transistors, and code 1 holds its oscillation only from a large kick (6 mA for 200 ps, where the tune bench uses 2 mA). Neither is a code of the band table.

## Device stress

![Peak device voltage by block](stress.png)

Every thin-oxide device must stay within 1.95 V across any two terminals, over the swing and during start-up. The benches record the peak across the terminals of the core pairs, the varactors, bank units 0 and 3 and the buffer devices. The tune panel covers every band and vtune point, the startup panel the worst of the eight bands, and the stress panel band 0 (the largest swing) with vtune at 0 V and at vdd.

| Corner | tune | startup | stress, vtune 0 V and vdd |
|---|---|---|---|
| tt | 1.822 V (bank) | 1.821 V (bank) | 1.864 V (varactor) |
| ss_cold | 1.730 V (bank) | 1.730 V (bank) | 1.791 V (varactor) |
| ff_hot | 1.915 V (bank) | 1.914 V (bank) | 1.937 V (varactor) |

With vtune at 0 V the varactor gate sits at vvar plus about 0.75 of the tank swing, and at ff_hot it reaches 1.937 V from gate to well. At the crossing ff_cold_1v89 (fast, cold, 1.89 V) it reaches 1.992 V, over the 1.95 V limit (Crossing runs, below). Over the specified vtune range of 0.2 to 1.5 V the varactor peak is 1.738 V at ff_hot, so the loop filter should keep vtune within that range while en is high. The design notes record the attempts on this case (Varactor gate over 1.95 V with vtune at 0 V).

## Layout

![gotailless_vco layout](macro_layout.png)

`layout/macro.py` draws the macro (`make layout`) from the six leaves of `layout/draw.py`. It is 188.5 x 132.8 um (25,033 um2), with the origin at its lower left corner. The bank lies along the bottom, and its two met5 buses are the tank spine, which runs on to the right edge and widens there into the tank pins. The varactor pair, the two centring MIMs, the core and the buffer stand on the spine in that order from the left, each dropping its tankn bus onto the upper bus on met5 and its tankp bus under it on met4 onto the lower one. The buffer's tank taps are 8 um from the core's edge. The DAC and the vvar reference form the quiet tier at the top, away from the tank, and their outputs come down on met3 under no tank metal. The vdd and vss straps run across the macro on met4 between the two tiers, fed at the left edge by met5 trunks that also take the bank's rails. The logic pins, vtune and the outputs leave on met3 at the top edge.

| Pin | Layer | Place (um, from the lower left corner) |
|---|---|---|
| tankp | met5 | right edge, y 30.3 to 40.3 |
| tankn | met5 | right edge, y 43.3 to 53.3 |
| vdd | met4 | strap across the macro, y 88.3 to 90.8 |
| vss | met4 | strap from x 4.1 to the right edge, y 91.8 to 94.3 |
| band2, band1, band0, vtune | met3 | top edge, x 8.5, 10.5, 12.5 and 14.5, each 0.5 wide |
| en, bias0, bias1, bias2 | met3 | top edge, x 48.06, 57.03, 66.03 and 83.43 |
| outn, outp | met3 | top edge, x 163.19 and 177.92 |

The abstract view `build/lef/gotailless_vco.lef` is written by Magic from the GDS (`make lef`, `layout/lef.tcl`). It is CLASS BLOCK, gives each pin on its own metal, and obstructs the rest of the outline on every layer from li1 to met5, so that no wire is routed over the tank.

In the CI run of 5d54368, `signoff run signoff/macro.toml` found zero DRC errors (KLayout deck and Magic), an LVS match of the macro against its schematic (the six leaves and the two centring MIMs), and a LEF true to the layout, and it ran the macro's own row on its full C-only extraction (1349 fF of wiring capacitance in all). The tuning-ends deck (`bench/macro/tuning_ends.sp`) probes only the macro's pins, with the inductor between tankp and tankn:

| Corner | Band 7 at vtune 0.2 V (at most 2.36 GHz) | Band 0 at vtune 1.5 V (at least 2.52 GHz) | Least margin |
|---|---|---|---|
| tt | 2.1972 GHz | 2.6631 GHz | 143.1 MHz |
| ss_cold | 2.1005 GHz | 2.5830 GHz | 63.0 MHz |
| ff_hot | 2.3027 GHz | 2.7500 GHz | 57.3 MHz |

At the six crossings the same deck keeps at least 40.3 MHz above 2.52 GHz (ff_cold_1v89) and 44.3 MHz below 2.36 GHz (ss_cold_rc_low) (`make macro-crossings` on 5d54368, the design notes have the table).

The macro's extraction, less that of its leaves, puts 39.5 fF from tankp and 37.0 fF from tankn to ground, 7.6 fF between them, and 6.0 fF on each output (`make top-wiring`, bench/top_wiring.sp). About 32 fF of each tank figure is the fringe of the centring MIM's top plate. The benches of `signoff/vco.toml` run the leaves extracted one by one and take these figures as fixed loads, and give the same ends of the range within 0.3 MHz at tt.

The leaves:

| Block | Size | Area | Wiring capacitance (extracted) |
|---|---|---|---|
| vco_core | 35.77 x 25.12 um | 898.6 um2 | 123.1 fF |
| vco_varactor | 48.61 x 37.98 um | 1846 um2 | 214.2 fF |
| vco_bank | 136.20 x 44.40 um | 6047 um2 | 464.8 fF |
| vco_vref | 23.81 x 31.44 um | 748.5 um2 | 127.5 fF |
| vco_bias_dac | 110.00 x 23.34 um | 2567 um2 | 162.0 fF |
| vco_buffer | 19.26 x 24.46 um | 471.2 um2 | 41.8 fF |

![vco_core layout](core_layout.png)

The core has the pfet pair at the top in its n-well, the two coupling MIMs with their bias resistors in the middle and the nfet pair at the bottom, with the tank buses running vertically on met4 and met5 either side of the axis. Each pair is interdigitated in ABBA order with dummies at both ends.

![vco_varactor layout](varactor_layout.png)

![vco_bank layout](bank_layout.png)

![vco_vref layout](vref_layout.png)

![vco_bias_dac layout](bias_dac_layout.png)

![vco_buffer layout](buffer_layout.png)

Each leaf also has a row of its own on its extraction in `signoff/tank.toml`:

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco_core | Differential conductance at the operating point, code 4 (core_gm) | at least 2.35 mS | 4.47 mS | 3.37 mS | 4.80 mS |
| vco_varactor | Swing-averaged span a side, vtune 0.2 to 1.5 V (var_ceff) | at least 110 fF | 135.9 fF | 141.2 fF | 126.8 fF |
| vco_bank | On Q, all units on (bank_ac) | at least 50 | 66.3 | 61.7 | 62.3 |
| vco_bank | On over off capacitance (bank_ac, project row) | at least 4 | 2.82, missed | 3.01, missed | 2.64, missed |
| vco_vref | vvar against its design line 1.218 V + 0.475 (vdd - 1.8 V) (vref_level) | within 1 % | 1.2183 V, +0.03 % | 1.1782 V, +0.25 % | 1.2685 V, +0.62 % |
| vco_vref | d vvar / d vdd over a 50 mV step (vref_slope) | at most 0.55 | 0.474 | 0.458 | 0.491 |
| vco_bias_dac | vbn over vdd at code 3 (dac_code3) | 0.50914 to 0.51943 | 0.5130 | 0.5123 | 0.5145 |
| vco_bias_dac | vbn over vdd at code 4 (dac_code4) | 0.53514 to 0.54595 | 0.5409 | 0.5397 | 0.5431 |
| vco_bias_dac | Least rise of vbn between adjacent codes (dac_monotonic) | above 0 | 30.2 mV | 29.3 mV | 30.1 mV |
| vco_buffer | Output into the divider, 1.6 V differential 2.44 GHz drive through 350 ohm a side (buffer_swing) | at least 400 mVpp | 1755 mVpp | 1883 mVpp | 1649 mVpp |

The bank misses its on over off ratio because the switch wiring raises the off capacitance, and the design notes record the attempts (Bank on/off ratio below 4 after extraction). Its on Q holds.

## Crossing runs

`make crossings` runs the chain, startup, tune, kvco, stress and pushing benches once at six crossings of the specification's ranges, with every drawn leaf extracted and the macro's top-level parasitics as fixed loads, as above. The figures come from the run on 5d54368 recorded in the design notes (Crossing runs), with the same benches as the CI run.

| Crossing | Process, vdd, temperature, resistors and MIMs | Lowest f | Highest f | Least overlap | Worst t90 | Pushing | Peak device voltage |
|---|---|---|---|---|---|---|---|
| ss_hot_1v71 | ss, 1.71 V, 85 C, high | 2.1003 GHz | 2.5738 GHz | 27.1 MHz | 56.6 ns | 76.7 MHz/V | 1.745 V |
| ff_hot_1v71 | ff, 1.71 V, 85 C, low | 2.3090 GHz | 2.7631 GHz | 37.9 MHz | 26.0 ns | 94.7 MHz/V | 1.769 V |
| ff_cold_1v89 | ff, 1.89 V, -40 C, res low, cap high | 2.0888 GHz | 2.5601 GHz | 18.7 MHz | 26.4 ns | 70.6 MHz/V | 1.992 V, missed |
| ff_cold_1v71 | ff, 1.71 V, -40 C, low | 2.3079 GHz | 2.7745 GHz | 43.4 MHz | 30.6 ns | 95.9 MHz/V | 1.790 V |
| ss_cold_rc_low | ss, 1.71 V, -40 C, low | 2.3155 GHz | 2.7771 GHz | 46.0 MHz | 48.8 ns | 73.8 MHz/V | 1.781 V |
| ff_hot_rc_high | ff, 1.89 V, 85 C, high | 2.0921 GHz | 2.5603 GHz | 18.7 MHz | 31.0 ns | 66.9 MHz/V | 1.932 V |

The specification's rows hold at all six, with at least 40.1 MHz above 2.52 GHz and 44.5 MHz below 2.36 GHz. The macro's own tuning-ends deck on its full extraction gives the same ends within 0.2 MHz (Layout, above). The peak device voltage misses at ff_cold_1v89 only, where the varactor reaches 1.992 V with vtune at 0 V. Within the vtune range the worst peak is 1.941 V at ff_cold_1v89, in the core. The Kvco ratio misses at three of the six crossings (10.40 at ss_hot_1v71, 25.46 at ff_hot_1v71 and 9.10 at ss_cold_rc_low) and is met at the other three (7.90, 7.56 and 6.87).

## Band search

vco_band_search (`rtl/vco_band_search.sv`, synthesisable SystemVerilog) picks the band for a channel and applies that band's bias code from the table above, so the synthesizer needs no software for either. It sits beside the macro and drives its band and bias pins, and its hold output tells the synthesizer to hold vtune at 0.85 V while it counts.

| Port | Direction | Function |
|---|---|---|
| clk | input | reference clock, 32 MHz |
| rst_n | input | asynchronous reset, active low, released through a two-stage synchroniser in each clock domain |
| start | input | a one-cycle pulse begins a search |
| fb | input | the divided VCO clock, f_vco / M, with M of 18 or more so that fb stays at or under 160 MHz |
| target[11:0] | input | fb edges expected in one count window for the wanted channel |
| window[7:0] | input | count window in clk cycles, static during a search |
| band[2:0], bias[2:0] | output | to the macro's band and bias pins, bias from the code table |
| hold | output | high while searching, and vtune is held at 0.85 V |
| done | output | high when band and bias are final |
| error | output | high, with done low, when a count is out of range, fb stops, or no band reaches the target |

After start, each trial band is held for seven clk cycles (219 ns) before the count begins, because a band step that turns bank units off takes about 100 ns to settle within 1 MHz. A successive approximation over the three band bits finds the two neighbouring bands whose counts bracket the target. The choice between them is made at 9/16 of the step above the lower band's count, not at the midpoint, because at 0.85 V a band sits about a third of the way up its range at ss_cold and the nearer band can miss the channel. The fraction comes from the model's curves at the three corners (`python3 model/table.py`). fb is counted in its own clock domain by a 12-bit counter that saturates, and the count is read in the clk domain only once the gate has closed and the counter is still. A count that is saturated or more than a quarter away from the target, no answer from the fb domain within 32 clk cycles, or a target beyond the reach of band 0 or band 7 ends the search with error high and done low.

The synthesizer sets target to f_channel x window / (M x 32 MHz), rounded. With M = 18 and window = 255, one count is 2.26 MHz of VCO frequency. A count of 1 MHz would need a window of 576 cycles, beyond the 8-bit port, and the margins below are with 2.26 MHz counts. A search takes three counts, and four when band 0 must be counted itself, at most 33.6 us at window = 255 (band_search_logic, CI run of 5d54368).

| Check | Run | Result |
|---|---|---|
| Every channel from 2402 to 2480 MHz in 2 MHz steps, reached by the chosen band within vtune 0.25 to 1.45 V | band_search_logic: Icarus around the model's tables of each corner, from the model bench of the CI run of 5d54368 | 40 of 40 at each corner. Least distance from 0.25 or 1.45 V: 0.286 V at tt, 0.273 V at ss_cold, 0.285 V at ff_hot (CI run of 5d54368) |
| fb absent from reset, fb stopping mid-search, targets 5% beyond each end of the range | band_search_logic | error high and done low in every case, 0 failures in all |
| No unknown output after reset or during 15 searches | band_search_reset (Icarus) | 0 unknowns |
| Search closed on the macro's full extraction, target at band 2's 0.85 V frequency in the model, window = 26 | band_search_closed, one ngspice run a corner with the logic under d_cosim | band 2 with code 3, done high and error low at tt, ss_cold and ff_hot, 3.80 us from start; counts 102 to 118 (CI run of 5d54368) |
| Stock OpenROAD flow on sky130hd, 5% derate | band_search_flow | 0 DRC and 0 antenna violations after routing; worst setup slack 1.146 ns at the slow corner and 4.645 ns at the fast one, worst hold slack 0.470 ns and 0.128 ns; 1739 cells on a core of 35,483 um2 (CI run of 5d54368) |

In the closed-loop run the logic is compiled by Icarus and runs inside ngspice through d_cosim. The macro is kicked from its operating point, and fb comes from the buffer through the CML divide-by-2 and a divide-by-9 in the bench, so M = 18. The window of 26 cycles gives at least 102 counts at every band tried, with band 2's neighbours at least two counts away from the target at every corner. The deck stops two clk cycles after done or error and reads every pin there.

## Open items

| Item | State |
|---|---|
| Kvco greatest over least (project row, judged out of reach at review with the specification's varactor) | 9.13 at ss_cold, missed, and 9.10 to 25.46 at three crossings |
| Peak device voltage with vtune at 0 V (project row) | met at the three corners (1.937 V at ff_hot), missed at the crossing ff_cold_1v89 with 1.992 V |
| Bank on over off capacitance, extracted (project row, judged out of reach at review with the extracted switch wiring) | 2.64 at ff_hot, missed |
