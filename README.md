# gotailless-vco

gotailless-vco is a 2.4 GHz LC VCO hard macro on SKY130 (sky130A) for the fractional-N synthesizer of a 2.4 GHz wireless microcontroller. The core is a tail-less complementary cross-coupled pair. The pfet pair is DC-coupled and sets the tank common mode. The nfet gates are AC-coupled from the opposite tank node and biased from a 3-bit resistor-string DAC, so each capacitor band runs at its own bias code and the lossy low bands get more current than the high ones. The tank has AC-coupled pfet_01v8 accumulation varactors biased from their own reference (vvar), a 3-bit switched MIM bank and a lumped 5 nH inductor. A pseudo-differential buffer drives the clock input of a CML divide-by-2. Beside the macro, the synthesizable block vco_band_search picks the band for each channel by counting the divided VCO clock, and applies that band's bias code.

```
  +-- gotailless_vco, drawn macro, 188.5 x 132.8 um --------------------------+
  | bias[2:0] --> [vco_bias_dac] --vbn--> [vco_core] <-- en   [vco_buffer] ---+--> outp, outn --> CML /2 --+
  | en -------------^                        |    |              ^     ^      |                            |
  |                               tankp =====+====|==============+=====|==+===+==> tankp --+               |
  |                               tankn ==========+====================+=|+===+==> tankn --+               |
  |                                                                      ||   |            |               |
  |   band[2:0], en -----------------------------------> [vco_bank] -----++   |      [vco_inductor]        |
  |   vtune -------------------------------------------> [vco_varactor] --+   |       5 nH, Q = 10         |
  |   en -> [vco_vref] --vvar---------------------------------^               |       outside the macro    |
  |   centring MIMs, 0.68 pF from each tank node to vss                       |                            |
  +---------------------------------------------------------------------------+                            |
      ^ band[2:0], bias[2:0]                                                                               |
      |                                                                                                    |
  [vco_band_search] <-- fb = f_vco / M (synthesizer's divider, M >= 18) ----------------------------------+
      clk 32 MHz, start, target, window in;  hold (vtune held at 0.85 V), done, error out
```

## Pins

| Pin | Direction | Function | Place |
|---|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V), ground | met4 straps across the macro, 2.5 um wide |
| en | input | enable, active high. Low pulls vbn to ground and turns off the DAC string, the bank reference, vvar and the buffer bias | met3, top edge |
| band0..band2 | input | capacitor band, the number of units switched in (0 is the top band, 7 the lowest) | met3, top edge |
| bias0..bias2 | input | nfet gate-bias code, 0.42 (code 0) to 0.60 (code 7) of vdd. Each band has one fixed code, below | met3, top edge |
| vtune | input | varactor control, 0.2 to 1.5 V. Frequency rises with vtune in every band | met3, top edge |
| outp, outn | output | buffer outputs into the divider's clock input | met3, top edge |
| tankp, tankn | analog | the tank inductor's two ends. The inductor (5 nH, Q of 10 at 2.44 GHz) is placed outside the macro | met5, right edge, 10 um each |

## Bias code of each band

The codes are fixed at design, with no per-part trim. Each is the lowest code that starts within 100 ns at ss_cold while the next lower code still starts (the design notes, Bias code of each band, have the sweep).

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Code | 3 | 3 | 3 | 3 | 3 | 4 | 4 | 4 |

## Band search

`rtl/vco_band_search.sv` drives band[2:0] and bias[2:0] for a wanted channel. On a start pulse it raises hold (the synthesizer holds vtune at 0.85 V), counts fb = f_vco / M over `window` cycles of the 32 MHz clock at each trial band, and compares the count with `target` = f_channel x window / (M x 32 MHz). Three counts of a successive approximation find the two bands that bracket the channel, and a threshold at 9/16 of the step between their counts picks one. It ends with done high, or with error high and done low when fb is missing or stops, a count is out of range, or no band reaches the target. The datasheet, Band search, has its ports and timing.

| Check (signoff/macro.toml) | Result |
|---|---|
| Every channel 2402 to 2480 MHz in 2 MHz steps at the three corners' model tables, reached within vtune 0.25 to 1.45 V (band_search_logic, Icarus) | 0 failures in 120 channels and the error cases; least distance from the vtune limits 0.286 V at tt, 0.273 V at ss_cold, 0.285 V at ff_hot |
| No unknown output after reset or through 15 searches (band_search_reset, Icarus) | 0 unknowns |
| Closed on the macro's full extraction in ngspice, logic under d_cosim, target at band 2, window = 26 (band_search_closed) | band 2 with code 3 and done high at tt, ss_cold and ff_hot, 3.80 us from start, at least 102 counts a window |
| Stock OpenROAD flow on sky130hd, slow and fast Liberty with a 5% derate (band_search_flow) | 0 DRC and 0 antenna violations; worst setup slack 1.146 ns slow and 4.645 ns fast, worst hold 0.470 ns slow and 0.128 ns fast |

The figures are from the CI run of 5d54368 (signoff/macro.toml, SIGNOFF PASS). At window = 255 a search takes at most 33.6 us, and one count is 2.26 MHz of VCO frequency with M = 18.

## Results

The figures below are from one CI run of `signoff run signoff/vco.toml` on commit 5d54368 (benches under `bench/`, measured by `measure/`, the model under `model/`). Every drawn leaf (core, varactor pair, bank, vvar reference, bias DAC and buffer) is simulated from its C-only extraction. Only the inductor, a lumped model that is not drawn, is a schematic, so signoff ends with "Schematic of vco_inductor" and reports these rows "on the schematic". The worst of the three corners is given with the corner where it falls.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Lowest frequency, every band, vtune 0.2 to 1.5 V (tune) | at most 2.36 GHz | 2.1970 GHz | 2.1003 GHz | 2.3025 GHz |
| Highest frequency (tune) | at least 2.52 GHz | 2.6629 GHz | 2.5827 GHz | 2.7497 GHz |
| Least band overlap (tune) | at least 10 MHz | 33.0 MHz | 28.8 MHz | 35.4 MHz |
| Least buffer output into the divider (tune) | at least 400 mVpp | 1755 mVpp | 1695 mVpp | 1763 mVpp |
| Start-up t90, worst band (startup) | at most 150 ns | 34.7 ns | 77.5 ns | 20.2 ns |
| Envelope deviation after start-up, worst band (startup) | at most 5% | 0.93% | 1.29% | 1.03% |
| Supply current, band 7 (idd) | at most 9 mA at tt | 3.71 mA | | |
| Supply current, band 0 (idd, stretch) | at most 4 mA at tt | 3.33 mA | | |
| Pushing, band 3, vtune 0.85 V (pushing) | at most 120 MHz/V | 76.7 MHz/V | 57.6 MHz/V | 79.6 MHz/V |
| Pushing at ff, 1.71 V, -40 C, resistors and MIMs low (pushing_fast_cold_low_supply) | at most 120 MHz/V | | | 95.9 MHz/V |
| VCO over divider frequency (chain) | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 |
| Least rise of f over a half vtune range (tune) | at least 10 MHz | 32.3 MHz | 21.7 MHz | 35.8 MHz |
| Least local Kvco, bands 0 and 7, seven vtune points (kvco) | above 0 | 23.4 MHz/V | 13.7 MHz/V | 24.5 MHz/V |
| Greatest over least local Kvco (kvco) | at most 8 | 5.20 | 9.13, missed | 4.79 |
| Peak device voltage, kicked (tune) | at most 1.95 V | 1.822 V | 1.730 V | 1.915 V |
| Peak device voltage during start-up (startup) | at most 1.95 V | 1.821 V | 1.730 V | 1.914 V |
| Peak device voltage, band 0, vtune at 0 V and at vdd (stress) | at most 1.95 V | 1.864 V | 1.791 V | 1.937 V |
| Phase noise at 1 MHz from 2.44 GHz, model estimate (model) | at most -108 dBc/Hz | -119.4 dBc/Hz | -119.8 dBc/Hz | -119.2 dBc/Hz |
| Phase noise, model estimate (model, stretch) | at most -114 dBc/Hz | -119.4 dBc/Hz | -119.8 dBc/Hz | -119.2 dBc/Hz |
| Model against transistors, frequency, 24 points (model) | at most 1% | 0.150% | 0.199% | 0.147% |

The mismatch rows ran 8 fixed-seed samples at tt: the least band overlap was 32.92 MHz and the least output swing 1680 mVpp. The two missed rows, the Kvco spread here and the bank's on over off ratio below, are the project's own. The review judged them out of reach with the specification's varactor and the extracted bank wiring, and they stand in `signoff/pending` with three recorded attempts each (doc/attempts/, and the design notes' open design failures). The crossing runs (`make crossings`) miss two more project figures, listed there too: the Kvco spread at three crossings and the varactor peak with vtune at 0 V at ff_cold_1v89. The phase noise is the model's estimate, labelled as one. The model (`model/`, the `model` bench) builds the tank from drive runs of each block at the corner, solves for frequency and amplitude by harmonic balance of the fundamental and third harmonic, and is held to 24 oscillator runs of the macro at each corner. Its phase noise weights quasi-static .noise runs at 16 phases of the cycle by the impulse sensitivity function from charge-injection runs, and adds the low-frequency noise on the varactor and core gates through the Kvco and K_bias it measures, and each core pair's flicker through a common shift of its gates. The terms at each corner, and the estimate across the band, are in the datasheet, Phase noise.

The drawn leaves alone, on their extraction (`signoff run signoff/tank.toml`, zero DRC errors in the KLayout deck and Magic, LVS match for all six):

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco_core | Differential conductance at the operating point, code 4 (core_gm) | at least 2.35 mS | 4.47 mS | 3.37 mS | 4.80 mS |
| vco_varactor | Swing-averaged span a side, vtune 0.2 to 1.5 V (var_ceff) | at least 110 fF | 135.9 fF | 141.2 fF | 126.8 fF |
| vco_bank | On Q, all units on (bank_ac) | at least 50 | 66.3 | 61.7 | 62.3 |
| vco_bank | On over off capacitance (bank_ac) | at least 4 | 2.82, missed | 3.01, missed | 2.64, missed |
| vco_vref | vvar against 1.218 V + 0.475 (vdd - 1.8 V) (vref_level) | within 1% | +0.03% | +0.25% | +0.62% |
| vco_vref | d vvar / d vdd (vref_level) | at most 0.55 | 0.474 | 0.458 | 0.491 |
| vco_bias_dac | vbn over vdd at code 3, 18/35 within 1% (dac_codes) | 0.50914 to 0.51943 | 0.5130 | 0.5123 | 0.5145 |
| vco_bias_dac | vbn over vdd at code 4, 20/37 within 1% (dac_codes) | 0.53514 to 0.54595 | 0.5409 | 0.5397 | 0.5431 |
| vco_bias_dac | Least rise of vbn between adjacent codes (dac_codes) | above 0 | 30.2 mV | 29.3 mV | 30.1 mV |
| vco_buffer | Output into the divider, 1.6 V differential 2.44 GHz drive (buffer_out) | at least 400 mVpp | 1755 mVpp | 1883 mVpp | 1649 mVpp |

Four planted faults are caught by their own rows (CI run of 5d54368): buffer_input_phase (the tankn input MIM tied to tankp, in the schematic and the drawing) by function_tt, bank_unit_weight (the fourth bank unit on band1, in the schematic and the drawing, which opens a gap between bands 1 and 2) by band_overlap, band_search_slip (band 4 given code 4 in the logic's code table) by band_search_failures, and core_pfet_gate_side (the core pfet gate lines strapped to the tank bus on their own side, in the drawing only) by the LVS of signoff/tank.toml.

## Set-up and use

`signoff` is a required tool. It is the project's sign-off command, and it needs ngspice and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. The Python packages are pinned in `requirements.txt`.

    make chain      # main job: installs the Python packages, draws the layout, then runs the chain bench at tt and prints the VCO frequency and divider ratio
    make test       # installs the Python packages and runs the measurement and model tests

`bash .ci/run` is what CI runs: it installs what it uses, runs `make test`, draws the layout and writes the macro's LEF (`make lef`, which writes build/gds/ and build/lef/), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` in two lanes side by side: the macro's, then the drawn blocks', beside the macro benches'. It needs Icarus Verilog (iverilog, vvp), Yosys and OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` for the band search. `make signoff` runs `signoff run signoff/vco.toml` alone, and `signoff sim signoff/vco.toml BENCH --corner tt` runs one bench at one corner. `make char` and `make codes` rerun the characterisation behind the design notes, `make crossings` runs the benches of signoff/vco.toml at the six crossings of bench/crossings.toml (all but idd, whose row is held at tt), the crossings side by side, `make layout-png` redraws the layout pictures in doc/, `make lef` writes the macro's abstract view to build/lef/, `make top-wiring` rewrites bench/top_wiring.sp from the extraction of the macro and its leaves, `make macro-crossings` runs the macro's tuning-ends deck on its full extraction at the six crossings, and `make datasheet-png` remakes the datasheet's plots from the run folders that `make signoff` leaves in build/signoff/vco/spec (all outside CI, minutes each). `make phase-noise-band` gives the model's phase-noise estimate at 2.400, 2.44 and 2.4835 GHz at the three corners, and `make model-codes` runs the model over all eight bias codes and redraws doc/model_codes.png (both outside CI, about 18 and 12 minutes). For the band search, `make logic` runs its Icarus bench and reset test (seconds), `make flow` the stock OpenROAD flow (about 4 minutes on two cores), `make band-search` the closed-loop search at the three corners side by side (about 14 minutes), and `make tables MODEL_RUNS=... RUN=...` rewrites the bench's tables under bench/logic/tables/ from a model run's curves.

On this machine (8 cores) the CI run of 5d54368 on a clean clone took 22.4 minutes of wall time and 129.1 CPU-minutes of user time, within the 30 minutes and 180 CPU-minutes that CI is held to. Three earlier runs with the same jobs took 23.4 to 27.0 minutes and 138.4 to 162.4 CPU-minutes (b80b430, 86c3788 and 1921ae4), so the time varies by a few minutes from run to run. `make test` and `make lef` come first. Then two lanes run side by side: the macro's configuration on four jobs, its three closed-loop band searches first, followed by the drawn blocks' configuration, and beside them the macro benches' configuration on five jobs, whose model bench runs three simulations at once.

| Step | Jobs | Wall time, 5d54368 | Contents |
|---|---|---|---|
| make test, make lef | 1 | under 1 min | tests, the layout of six leaves and the macro, the macro's LEF |
| signoff run signoff/macro.toml | 4 | 762 s | DRC, LVS, extraction and LEF of the macro, tuning ends and the closed-loop band search at 3 corners, the Icarus bench and reset test, the stock flow, one fault |
| signoff run signoff/tank.toml, after the macro's | 4 | 59 s | DRC, LVS and extraction of the six leaves, their rows, one fault |
| signoff run signoff/vco.toml | 5 | 1295 s | the macro benches and the model at 3 corners with 8 mismatch samples at tt, the pushing run at ff, 1.71 V, -40 C, two faults |
| all | 4 + 5 on 8 cores | 22.4 min | 129.1 CPU-minutes of user time |

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, the macro gotailless_vco, and the inductor that the benches place outside it |
| rtl/ | vco_band_search, the automatic band search |
| flow/ | the stock OpenROAD flow for vco_band_search on sky130hd (run.sh, config.mk, constraint.sdc and its report script) |
| bench/ | ngspice benches (chain, tune, startup, idd, pushing, kvco, stress), the pin drive, the code table, the CML divider, the shared probe list, the macro's top-level parasitics as fixed loads (top_wiring.sp), bench/block/ for the drawn blocks alone, bench/macro/ for the drawn macro and the closed-loop band search, bench/logic/ for the band search's Icarus bench, reset test and the model's tables, bench/char/ for characterisation, bench/model/ for the model's decks, and the configurations of the crossings and the model sweeps |
| measure/ | frequency, amplitude, start-up and stress measurements on the benches' wrdata output |
| model/ | the Python model (tank, drive-run readers, ISF and phase noise), the model bench's command, with its decks in bench/model/, and the writer of the band search's tables (table.py) |
| layout/ | the klayout.db scripts that draw the six leaves (draw.py, with vref.py, bias_dac.py and buffer.py) and the macro (macro.py), their device primitives, the Magic script of the LEF (lef.tcl) and the writer of bench/top_wiring.sp |
| signoff/ | vco.toml (the macro benches, each leaf extracted), tank.toml (the drawn leaves alone), macro.toml (the drawn macro on its full extraction and the band search), the specification's vco.limits.toml, and the pending list |
| tests/ | tests of the measurements, their cases, and the planted faults |
| doc/ | datasheet, design notes, the design review table, the datasheet's plots and their script, and the layout pictures |
