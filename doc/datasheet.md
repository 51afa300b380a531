# gotailless-vco datasheet

gotailless-vco is a 2.4 GHz LC VCO hard macro on SKY130 (sky130A) for the fractional-N synthesizer of a 2.4 GHz wireless microcontroller. It is a tail-less complementary cross-coupled pair on a 5 nH tank, tuned by AC-coupled pfet accumulation varactors and a 3-bit switched MIM bank. The nfet gates are AC-coupled and biased from a 3-bit DAC, so each capacitor band runs at its own bias code. A pseudo-differential buffer drives the clock input of a CML divide-by-2. The design history and the reasons for the sizes are in the design notes.

Unless a figure says otherwise, it comes from the CI run of commit 62251c4 (`signoff run signoff/vco.toml`, benches under `bench/`, measured by `measure/`, the model under `model/`). The bench figures are the same as those of the earlier CI run of d738fa2, whose netlists are the same. In that run the core and the varactor pair are simulated from their extracted layout (C only). The bank runs as a schematic that carries its extracted tank wiring as a fixed load, and the bias DAC, vvar reference, buffer and inductor are schematics. signoff therefore reports these figures "on the schematic". The phase noise and the tuning curves drawn dashed come from the model, which is built from drive runs of the same blocks at each corner.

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

The inductor is a lumped model outside the drawn blocks. In the benches every logic pin is driven from 0 V or vdd through 1 kohm, vtune through 1 kohm with 10 pF to ground, and the outputs drive the CML divider of `bench/cml_div2.sp` on its own supply.

## Band and bias code

The synthesizer selects a band and always applies that band's bias code from the table. The codes are fixed at design and no part is trimmed. Each is the lowest code that starts within 100 ns at ss_cold while the next lower code still starts, so a one-step shift of the DAC leaves the band running. The low bands have the lossiest tank and take the higher code.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Bias code | 3 | 3 | 3 | 3 | 3 | 4 | 4 | 4 |

## Summary

The worst of the three corners is given with the corner where it falls. The limits are the specification's, except the tuning-slope, Kvco and stress rows, which are the project's own.

| Parameter | Conditions | Limit | Worst | Corner |
|---|---|---|---|---|
| Lowest frequency | band 7, vtune 0.2 V | at most 2.36 GHz | 2.2835 GHz | ff_hot |
| Highest frequency | band 0, vtune 1.5 V | at least 2.52 GHz | 2.6095 GHz | ss_cold |
| Overlap of adjacent bands | vtune 0.2 to 1.5 V | at least 10 MHz | 23.9 MHz | ss_cold |
| Buffer output into the divider | every band and vtune point | at least 400 mVpp | 1754 mVpp | ss_cold |
| Start-up, en to 90 % of the final amplitude | every band at its code | at most 150 ns | 86.4 ns (band 4) | ss_cold |
| Envelope deviation after start-up | every band at its code | at most 5 % | 1.40 % (band 7) | ss_cold |
| VCO over divider frequency | band 3, vtune 0.85 V, CML divider | 1.99 to 2.01 | 2.000 | every corner |
| Supply current | band 7, code 4 | at most 9 mA at tt | 3.73 mA | tt |
| Supply current (stretch) | band 0, code 3 | at most 4 mA at tt | 3.32 mA | tt |
| Supply pushing | band 3, vtune 0.85 V | at most 120 MHz/V | 97.7 MHz/V | ff_hot |
| Least rise of f over half the vtune range | every band | at least 10 MHz | 21.6 MHz | ss_cold |
| Local Kvco, least | bands 0 and 7, seven points | above 0 | 13.5 MHz/V | ss_cold |
| Local Kvco, greatest over least | bands 0 and 7, seven points | at most 8 | 9.49, missed | ss_cold |
| Peak device voltage | every band and vtune point | at most 1.95 V | 1.912 V | ff_hot |
| Peak device voltage during start-up | every band | at most 1.95 V | 1.914 V | ff_hot |
| Peak device voltage | band 0, vtune at 0 V and at vdd | at most 1.95 V | 1.967 V, missed | ff_hot |
| Phase noise at 1 MHz from 2.44 GHz, model estimate | worst corner | at most -108 dBc/Hz (stretch -114) | -119.6 dBc/Hz | tt |
| Model against transistors, frequency | every band at 0.2, 0.85 and 1.5 V | at most 1 % | 0.104 % (band 5, 0.85 V) | ss_cold |

## Tuning

![Frequency against vtune](tuning.png)

The tune bench runs every band at vtune 0.2, 0.85 and 1.5 V, each point for 40 ns from the operating point after a 2 mA, 200 ps kick into the tank, and takes the frequency from the last 20 cycles of the differential tank. The kvco bench sweeps bands 0 and 7 in seven points over the same range. The grey strip is the 2.36 to 2.52 GHz window that the specification asks to cover. The dashed lines are the model's curves from the model bench of the same CI run, built from drive runs of the blocks at each corner. At the 24 points of each corner the model is within 0.050 % of the transistors at tt, 0.104 % at ss_cold and 0.040 % at ff_hot (model_agreement, at most 1 %), and its tank amplitude within 0.84 %.

| Band | tt 0.2 V | tt 0.85 V | tt 1.5 V | ss_cold 0.2 V | ss_cold 0.85 V | ss_cold 1.5 V | ff_hot 0.2 V | ff_hot 0.85 V | ff_hot 1.5 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.5769 | 2.6287 | 2.6940 | 2.4925 | 2.5324 | 2.6095 | 2.6715 | 2.7317 | 2.7879 |
| 1 | 2.5066 | 2.5543 | 2.6150 | 2.4188 | 2.4550 | 2.5264 | 2.6043 | 2.6601 | 2.7126 |
| 2 | 2.4417 | 2.4857 | 2.5424 | 2.3512 | 2.3841 | 2.4507 | 2.5419 | 2.5938 | 2.6430 |
| 3 | 2.3816 | 2.4223 | 2.4755 | 2.2888 | 2.3190 | 2.3813 | 2.4837 | 2.5321 | 2.5785 |
| 4 | 2.3256 | 2.3634 | 2.4135 | 2.2311 | 2.2588 | 2.3173 | 2.4293 | 2.4746 | 2.5183 |
| 5 | 2.2716 | 2.3064 | 2.3536 | 2.1760 | 2.2012 | 2.2558 | 2.3766 | 2.4186 | 2.4601 |
| 6 | 2.2228 | 2.2553 | 2.2999 | 2.1260 | 2.1493 | 2.2010 | 2.3287 | 2.3683 | 2.4076 |
| 7 | 2.1769 | 2.2073 | 2.2498 | 2.0793 | 2.1009 | 2.1499 | 2.2835 | 2.3208 | 2.3582 |

Frequencies are in GHz (tune bench at each corner). Adjacent bands overlap by 27.0 to 38.1 MHz at tt, 23.9 to 33.9 MHz at ss_cold and 29.6 to 41.1 MHz at ff_hot, and the least overlap is always between bands 6 and 7. The differential tank amplitude at vtune 0.85 V runs from 1.745 V in band 0 to 1.616 V in band 7 at tt, from 1.542 to 1.354 V at ss_cold and from 1.903 to 1.795 V at ff_hot.

![Local Kvco in bands 0 and 7](kvco.png)

Kvco peaks in the middle of the vtune range and falls towards both ends. The loop must stay stable over this spread.

| Corner | Band 0, least and greatest | Band 7, least and greatest | Greatest over least |
|---|---|---|---|
| tt | 40.4, 125.5 MHz/V | 21.3, 79.2 MHz/V | 5.88 |
| ss_cold | 24.3, 128.6 MHz/V | 13.5, 81.2 MHz/V | 9.49 |
| ff_hot | 43.3, 121.1 MHz/V | 29.9, 79.0 MHz/V | 4.05 |

The flat bottom at ss_cold (band 7 rises 2.9 MHz from vtune 0.2 to 0.42 V) is where the varactor gate stays in accumulation over the whole swing. The ratio misses the project's limit of 8 there. The design notes explain why (Kvco flat at the ends of vtune).

## Start-up

![Start-up at ss_cold](startup.png)

The startup bench holds en low, raises it at 5 ns with a 100 ps edge and runs 300 ns at vtune 0.85 V. The oscillation grows from a seeded random current across the tank whose density is the tank's own thermal noise (4kT/Rp). The plot shows the slowest band at the slowest corner, and t90 is counted from the en edge to the first cycle whose amplitude reaches 90 % of the final value.

| Band | t90 at tt | t90 at ss_cold | t90 at ff_hot | Envelope deviation, worst corner |
|---|---|---|---|---|
| 0 | 31.6 ns | 63.1 ns | 18.2 ns | 1.03 % (ss_cold) |
| 1 | 32.0 ns | 65.9 ns | 19.5 ns | 0.99 % (ss_cold) |
| 2 | 32.7 ns | 70.0 ns | 19.7 ns | 1.08 % (ff_hot) |
| 3 | 34.7 ns | 75.9 ns | 20.5 ns | 1.17 % (ss_cold) |
| 4 | 35.6 ns | 86.4 ns | 20.8 ns | 1.22 % (ss_cold) |
| 5 | 31.9 ns | 60.1 ns | 18.9 ns | 1.13 % (ss_cold) |
| 6 | 32.2 ns | 60.1 ns | 19.1 ns | 1.21 % (ss_cold) |
| 7 | 33.9 ns | 63.4 ns | 19.8 ns | 1.40 % (ss_cold) |

Bands 4 and 5 differ because band 5 runs at the higher code. The varactor gates settle from vdd to vvar after en, so the frequency moves slightly after the amplitude has settled. 100 ns after en it is within 4.3 MHz of the tune bench's figure at vtune 0.85 V in every band at every corner.

## Supply current

The idd bench takes the time-weighted mean of the supply current over the second half of a 40 ns run at tt, with the divider on its own supply, so the figure is the macro's alone (core, buffer, DAC string, bank reference and vvar divider).

| Condition | Supply current at tt |
|---|---|
| Band 7, code 4 | 3.73 mA |
| Band 0, code 3 | 3.32 mA |
| en low | 5.2 nA |

The model bench's oscillator runs (the same macro, kicked from the operating point, 30 ns) give the current of every band at vtune 0.85 V and at each corner. They agree with the idd bench within 0.01 mA at tt.

![Supply current per band](supply_current.png)

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 3.32 | 3.37 | 3.42 | 3.46 | 3.51 | 3.65 | 3.69 | 3.73 |
| ss_cold | 2.74 | 2.78 | 2.81 | 2.84 | 2.87 | 2.98 | 3.00 | 3.02 |
| ff_hot | 4.04 | 4.09 | 4.14 | 4.19 | 4.24 | 4.42 | 4.46 | 4.51 |

Currents are in mA. The step between bands 4 and 5 is the change from code 3 to code 4.

## Supply pushing

The pushing bench runs band 3 at vtune 0.85 V with vdd 50 mV below and above the corner's supply. The frequency falls as vdd rises.

| Corner | Pushing |
|---|---|
| tt | -95.9 MHz/V |
| ss_cold | -78.2 MHz/V |
| ff_hot | -97.7 MHz/V |

Part of it comes through the varactor, because vvar is a fixed fraction (0.687) of vdd, and the rest is the core's own, through its junction and gate capacitance and the amplitude.

## Phase noise

The phase noise is a model estimate, labelled as one. ngspice has no periodic noise analysis and its devices are silent in transient, so the model weights each noise source by the impulse sensitivity function (ISF) that transient charge-injection runs give, together with the tank loss. The terms below are at 1 MHz offset from 2.44 GHz. The low-frequency terms convert through the varactor and through the bias sensitivity that the model measures at each corner. The tank and device term is compared with a Leeson calculation worked by hand from the same tank Q and amplitude, and the two must agree within 3 dB.

The model takes the band and vtune that give 2.44 GHz at each corner (the band whose vtune sits nearest the middle of the range), and runs the macro there.

| Operating point | tt | ss_cold | ff_hot |
|---|---|---|---|
| Band, code, vtune | 3, 3, 1.018 V | 1, 3, 0.688 V | 5, 4, 1.092 V |
| Tank amplitude, differential peak | 1.695 V | 1.517 V | 1.842 V |
| Tank Q (everything but the core) | 9.28 | 9.40 | 9.18 |
| Kvco | 101.3 MHz/V | 89.5 MHz/V | 79.6 MHz/V |
| K_bias (per volt on vbn) | 17.5 MHz/V | 24.1 MHz/V | 10.8 MHz/V |
| Noise factor (all white noise over the tank loss's own) | 5.60 | 4.83 | 7.78 |
| ISF rms, and its DC term, against an ideal tank | 0.716, 0.0004 | 0.714, 0.0017 | 0.719, 0.0004 |

| Term | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Tank and devices | tank loss and core device noise, weighted by the ISF | -124.0 | -125.2 | -121.9 |
| Flicker | core device flicker noise through the ISF's DC term | -131.6 | -135.1 | -137.0 |
| Varactor gates | every source on the two varactor gates | -122.1 | -123.8 | -123.9 |
| of which R_v | the two gate resistors, each on its own half | -123.8 | -125.7 | -125.5 |
| of which vvar | the gate reference, on both halves | -127.4 | -129.2 | -129.2 |
| NMOS gate bias | R_b and the DAC, through K_bias | -136.9 | -134.9 | -140.7 |
| Sum | tank and devices, flicker, varactor gates and gate bias | -119.6 | -121.1 | -119.7 |
| Leeson | same tank Q and amplitude, with the measured noise factor | -124.0 | -124.8 | -122.5 |

All values are in dBc/Hz, from the model bench at each corner in the same CI run. The specification asks for at most -108 dBc/Hz at the worst corner, and -114 dBc/Hz as a stretch, and the worst corner is tt at -119.6 dBc/Hz. The tank and device term agrees with Leeson within 0.6 dB at every corner. The plan's Leeson figure of -126.2 dBc/Hz at tt assumed a noise factor of 3, while the core's own noise at its operating point gives 4.8 to 7.8. The varactor gates give the largest single term, mostly from the two R_v, so a smaller R_v is the first lever if the noise must come down. The flicker term stays low because the waveform is symmetric (the ISF's DC term is under 0.002 of an ideal tank's peak).

## Device stress

![Peak device voltage by block](stress.png)

Every thin-oxide device must stay within 1.95 V across any two terminals, over the swing and during start-up. The benches record the peak across the terminals of the core pairs, the varactors, bank units 0 and 3 and the buffer devices. The tune panel covers every band and vtune point, the startup panel the worst of the eight bands, and the stress panel band 0 (the largest swing) with vtune at 0 V and at vdd.

| Corner | tune | startup | stress, vtune 0 V and vdd |
|---|---|---|---|
| tt | 1.815 V (bank) | 1.813 V (bank) | 1.883 V (varactor) |
| ss_cold | 1.723 V (bank) | 1.723 V (bank) | 1.789 V (varactor) |
| ff_hot | 1.912 V (core) | 1.914 V (core) | 1.967 V (varactor), missed |

With vtune at 0 V the varactor gate sits at vvar plus about 0.75 of the tank swing, and at ff_hot it reaches 1.967 V from gate to well. Over the specified vtune range of 0.2 to 1.5 V the varactor peak is 1.770 V at ff_hot, so the loop filter should keep vtune within that range while en is high. The design notes record the attempts to remove this case (Varactor gate over 1.95 V with vtune at 0 V).

## Layout

The core, the varactor pair and the bank are drawn by `layout/draw.py` in klayout.db (`make layout`). In the same CI run, `signoff run signoff/tank.toml` found zero DRC errors in each (KLayout deck and Magic) and an LVS match, and extracted them for the figures below. Density and antenna rules are not run. The DAC, vvar reference and buffer are not drawn, and the inductor stays outside the drawn blocks.

| Block | Size | Area | Wiring capacitance (extracted) |
|---|---|---|---|
| vco_core | 35.77 x 25.12 um | 898.6 um2 | 123.1 fF |
| vco_varactor | 48.61 x 37.98 um | 1846 um2 | 214.2 fF |
| vco_bank | 136.2 x 44.4 um | 6047 um2 | 467.9 fF |

![vco_core layout](core_layout.png)

The core has the pfet pair at the top in its n-well, the two coupling MIMs with their bias resistors in the middle and the nfet pair at the bottom, with the tank buses running vertically on met4 and met5 either side of the axis. Each pair is interdigitated in ABBA order with dummies at both ends.

![vco_varactor layout](varactor_layout.png)

![vco_bank layout](bank_layout.png)

On its own extraction the bank keeps an on Q of 66.3 at tt, but its on over off capacitance is 2.82 at tt, 3.01 at ss_cold and 2.64 at ff_hot, against the project's limit of 4 (bank_ac in `signoff/tank.toml`). The switch wiring raises the off capacitance. The macro figures above include the bank's extracted tank wiring as a fixed load, but not the wiring on the switch terminals, which lowers the bank step from 43.1 to 38.0 fF at tt (bank_ac). The design notes have the details (Drawn blocks in the macro benches, and Bank on/off ratio below 4 after extraction).

## Crossing runs

`make crossings` runs the chain, startup, tune, kvco, stress and pushing benches once at five crossings of the specification's ranges, with the core and varactor extracted as above. The figures come from the run recorded in the design notes (Crossing runs), which has the full table.

| Crossing | Process, vdd, temperature, resistors and MIMs | Lowest f | Highest f | Least overlap | Worst t90 | Pushing | Peak device voltage |
|---|---|---|---|---|---|---|---|
| ss_hot_1v71 | ss, 1.71 V, 85 C, high | 2.0790 GHz | 2.5987 GHz | 21.7 MHz | 58.9 ns | 96.7 MHz/V | 1.749 V |
| ff_hot_1v71 | ff, 1.71 V, 85 C, low | 2.2906 GHz | 2.8017 GHz | 31.3 MHz | 27.0 ns | 116.4 MHz/V | 1.764 V |
| ff_cold_1v89 | ff, 1.89 V, -40 C, res low, cap high | 2.0678 GHz | 2.5865 GHz | 11.3 MHz | 27.5 ns | 85.3 MHz/V | 2.028 V, missed |
| ss_cold_rc_low | ss, 1.71 V, -40 C, low | 2.2975 GHz | 2.8154 GHz | 41.1 MHz | 52.3 ns | 99.7 MHz/V | 1.759 V |
| ff_hot_rc_high | ff, 1.89 V, 85 C, high | 2.0698 GHz | 2.5879 GHz | 14.0 MHz | 32.1 ns | 81.7 MHz/V | 1.992 V, missed |

The specification's rows hold at all five. The peak device voltage misses are the varactor with vtune at 0 V, as at ff_hot. Within the vtune range the worst peak is 1.940 V at ff_cold_1v89, the core pfet in band 0. The Kvco ratio misses at four of the five crossings (10.8, 35.2, 9.09 and 9.08, met at ff_hot_rc_high with 4.34).

## Open items

| Item | State |
|---|---|
| Kvco greatest over least | 9.49 at ss_cold, missed (project row) |
| Peak device voltage with vtune at 0 V | 1.967 V at ff_hot, missed (project row) |
| Bank on over off capacitance, extracted | 2.64 at worst, missed (project row) |
| Bank extracted inside the macro benches | not yet, the bank's tank wiring stands in as a fixed load |
