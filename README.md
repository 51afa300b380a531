# gotailless-vco

gotailless-vco is a 2.4 GHz LC VCO hard macro on SKY130 (sky130A) for the fractional-N synthesizer of a 2.4 GHz wireless microcontroller. The core is a tail-less complementary cross-coupled pair. The pfet pair is DC-coupled and sets the tank common mode. The nfet gates are AC-coupled from the opposite tank node and biased from a 3-bit resistor-string DAC, so each capacitor band runs at its own bias code and the lossy low bands get more current than the high ones. The tank has AC-coupled pfet_01v8 accumulation varactors biased from their own reference (vvar), a 3-bit switched MIM bank and a lumped 5 nH inductor. A pseudo-differential buffer drives the clock input of a CML divide-by-2.

```
  bias[2:0] --> [vco_bias_dac] --vbn--> [vco_core] <-- en        [vco_buffer] --> outp, outn
  en -------------^                        |    |                   ^     ^        (bench: CML /2)
                                 tankp ====+====+===================+=====|=====+======+
                                 tankn ====+====+=========================+=====+======+
                                           |                                    |      |
                          [vco_inductor] --+                   band[2:0], en -> [vco_bank]
                           5 nH, Q = 10                             vtune ----> [vco_varactor]
                                                  en -> [vco_vref] --vvar--------^
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V), ground |
| en | input | enable, active high. Low pulls vbn to ground and turns off the DAC string, the bank reference, vvar and the buffer bias |
| band0..band2 | input | capacitor band, the number of units switched in (0 is the top band, 7 the lowest) |
| bias0..bias2 | input | nfet gate-bias code, 0.42 (code 0) to 0.60 (code 7) of vdd. Each band has one fixed code, below |
| vtune | input | varactor control, 0.2 to 1.5 V. Frequency rises with vtune in every band |
| outp, outn | output | buffer outputs into the divider's clock input |

## Bias code of each band

The codes are fixed at design, with no per-part trim. Each is the lowest code that starts within 100 ns at ss_cold while the next lower code still starts (the design notes, Bias code of each band, have the sweep).

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Code | 3 | 3 | 3 | 3 | 3 | 4 | 4 | 4 |

## Results

The figures below are from one CI run of `signoff run signoff/vco.toml` on commit 62251c4 (benches under `bench/`, measured by `measure/`, the model under `model/`). The core and the varactor pair are simulated from their extracted layout (C only). The bank is drawn and checked on its own extraction in `signoff/tank.toml`, but in the macro benches it runs as a schematic with its extracted tank wiring as a fixed load, and the DAC, vvar reference, buffer and inductor are schematics. signoff therefore reports these rows "on the schematic". The worst of the three corners is given with the corner where it falls.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Lowest frequency, every band, vtune 0.2 to 1.5 V (tune) | at most 2.36 GHz | 2.1769 GHz | 2.0793 GHz | 2.2835 GHz |
| Highest frequency (tune) | at least 2.52 GHz | 2.6940 GHz | 2.6095 GHz | 2.7879 GHz |
| Least band overlap (tune) | at least 10 MHz | 27.0 MHz | 23.9 MHz | 29.6 MHz |
| Least buffer output into the divider (tune) | at least 400 mVpp | 1824 mVpp | 1754 mVpp | 1834 mVpp |
| Start-up t90, worst band (startup) | at most 150 ns | 35.6 ns | 86.4 ns | 20.8 ns |
| Envelope deviation after start-up, worst band (startup) | at most 5% | 0.93% | 1.40% | 1.08% |
| Supply current, band 7 (idd) | at most 9 mA at tt | 3.73 mA | | |
| Supply current, band 0 (idd, stretch) | at most 4 mA at tt | 3.32 mA | | |
| Pushing, band 3, vtune 0.85 V (pushing) | at most 120 MHz/V | 95.9 MHz/V | 78.2 MHz/V | 97.7 MHz/V |
| VCO over divider frequency (chain) | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 |
| Least rise of f over a half vtune range (tune) | at least 10 MHz | 30.5 MHz | 21.6 MHz | 37.3 MHz |
| Least local Kvco, bands 0 and 7, seven vtune points (kvco) | above 0 | 21.3 MHz/V | 13.5 MHz/V | 29.9 MHz/V |
| Greatest over least local Kvco (kvco) | at most 8 | 5.88 | 9.49, missed | 4.05 |
| Peak device voltage, kicked (tune) | at most 1.95 V | 1.815 V | 1.723 V | 1.912 V |
| Peak device voltage during start-up (startup) | at most 1.95 V | 1.813 V | 1.723 V | 1.914 V |
| Peak device voltage, band 0, vtune at 0 V and at vdd (stress) | at most 1.95 V | 1.883 V | 1.789 V | 1.967 V, missed |
| Phase noise at 1 MHz from 2.44 GHz, model estimate (model) | at most -108 dBc/Hz | -119.6 dBc/Hz | -121.1 dBc/Hz | -119.7 dBc/Hz |
| Phase noise, model estimate (model, stretch) | at most -114 dBc/Hz | -119.6 dBc/Hz | -121.1 dBc/Hz | -119.7 dBc/Hz |
| Model against transistors, frequency, 24 points (model) | at most 1% | 0.050% | 0.104% | 0.040% |

The mismatch rows ran 8 fixed-seed samples at tt: the least band overlap was 26.86 MHz and the least output swing 1771 mVpp. The two missed rows are the project's own and stand in `signoff/pending` with their attempts (the design notes, the two open design failures). The phase noise is the model's estimate, labelled as one. The model (`model/`, the `model` bench) builds the tank from drive runs of each block at the corner, solves for frequency and amplitude by harmonic balance of the fundamental and third harmonic, and is held to 24 oscillator runs of the macro at each corner. Its phase noise weights quasi-static .noise runs at 16 phases of the cycle by the impulse sensitivity function from charge-injection runs, and adds the low-frequency noise on the varactor and core gates through the Kvco and K_bias it measures. The terms at each corner are in the datasheet, Phase noise.

The drawn blocks alone, on their extraction (`signoff run signoff/tank.toml`, zero DRC errors in the KLayout deck and Magic, LVS match):

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco_core | Differential conductance at the operating point, code 4 (core_gm) | at least 2.35 mS | 4.47 mS | 3.37 mS | 4.80 mS |
| vco_varactor | Swing-averaged span a side, vtune 0.2 to 1.5 V (var_ceff) | at least 110 fF | 135.8 fF | 141.2 fF | 127.8 fF |
| vco_bank | On Q, all units on (bank_ac) | at least 50 | 66.3 | 61.7 | 62.3 |
| vco_bank | On over off capacitance (bank_ac) | at least 4 | 2.82, missed | 3.01, missed | 2.64, missed |

## Set-up and use

`signoff` is a required tool. It is the project's sign-off command, and it needs ngspice and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. The Python packages are pinned in `requirements.txt`.

    make chain      # main job: installs the Python packages, draws the layout, then runs the chain bench at tt and prints the VCO frequency and divider ratio
    make test       # installs the Python packages and runs the measurement and model tests

`bash .ci/run` is what CI runs: it installs what it uses, runs `make test`, draws the layout (`make layout`, which writes build/gds/), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. `make signoff` runs `signoff run signoff/vco.toml` alone, and `signoff sim signoff/vco.toml BENCH --corner tt` runs one bench at one corner. `make char` and `make codes` rerun the characterisation behind the design notes, `make crossings` runs the benches of signoff/vco.toml at the five crossings of bench/crossings.toml (all but idd, whose row is held at tt), `make layout-png` redraws the layout pictures in doc/, and `make datasheet-png` remakes the datasheet's plots from the run folders that `make signoff` leaves in build/signoff/vco/spec (all outside CI, minutes each). On this machine CI takes about 24 minutes, 23 of them in `signoff run signoff/vco.toml`.

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and the macro gotailless_vco |
| bench/ | ngspice benches (chain, tune, startup, idd, pushing, kvco, stress), the pin drive, the code table, the CML divider, the shared probe list, bench/block/ for the drawn blocks alone, bench/char/ for characterisation, bench/model/ for the model's decks, and the configurations of the crossings and the model sweeps |
| measure/ | frequency, amplitude, start-up and stress measurements on the benches' wrdata output |
| model/ | the Python model (tank, drive-run readers, ISF and phase noise) and the model bench's command, with its decks in bench/model/ |
| layout/ | the klayout.db scripts that draw the six leaves (draw.py, with vref.py, bias_dac.py and buffer.py), and their device primitives |
| signoff/ | vco.toml (the macro), tank.toml (the drawn blocks alone), the specification's vco.limits.toml, and the pending list |
| tests/ | tests of the measurements, their cases, and the planted faults |
| doc/ | datasheet, design notes, the design review table, the datasheet's plots and their script, and the layout pictures |
