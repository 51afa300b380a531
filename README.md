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

The codes are fixed at design, with no per-part trim. Each is the lowest code that starts within 100 ns at ss_cold while the next lower code still starts (doc/design_notes.md has the sweep).

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Code | 3 | 3 | 3 | 3 | 3 | 4 | 4 | 4 |

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, from `signoff run signoff/vco.toml` (benches under `bench/`, measured by `measure/`). The worst of the three corners is given with the corner where it falls. The varactors, core and bank are not drawn yet, so nothing here is extracted.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Lowest frequency, every band, vtune 0.2 to 1.5 V (tune) | at most 2.36 GHz | 2.2024 GHz | 2.0956 GHz | 2.3205 GHz |
| Highest frequency (tune) | at least 2.52 GHz | 2.7450 GHz | 2.6445 GHz | 2.8580 GHz |
| Least band overlap (tune) | at least 10 MHz | 29.8 MHz | 26.5 MHz | 32.9 MHz |
| Least buffer output into the divider (tune) | at least 400 mVpp | 1829 mVpp | 1769 mVpp | 1838 mVpp |
| Start-up t90, worst band (startup) | at most 150 ns | 32.9 ns | 75.9 ns | 19.1 ns |
| Envelope deviation after start-up, worst band (startup) | at most 5% | 0.90% | 1.21% | 1.01% |
| Supply current, band 7 (idd) | at most 9 mA at tt | 3.73 mA | | |
| Supply current, band 0 (idd, stretch) | at most 4 mA at tt | 3.33 mA | | |
| Pushing, band 3, vtune 0.85 V (pushing) | at most 120 MHz/V | 102.5 MHz/V | 84.8 MHz/V | 105.9 MHz/V |
| VCO over divider frequency (chain) | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 |
| Least rise of f over a half vtune range (tune) | at least 10 MHz | 33.0 MHz | 23.4 MHz | 39.6 MHz |
| Peak device voltage, kicked (tune) | at most 1.95 V | 1.816 V | 1.724 V | 1.921 V |
| Peak device voltage during start-up (startup) | at most 1.95 V | 1.818 V | 1.724 V | 1.932 V |

The mismatch rows ran 8 fixed-seed samples at tt: the least band overlap was 29.76 MHz and the least output swing 1726 mVpp. Phase noise and the model's agreement with the transistors are not built yet, and they stand in `signoff/pending` with every other open item.

## Set-up and use

`signoff` is a required tool. It is the project's sign-off command, and it needs ngspice and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. The Python packages are pinned in `requirements.txt`.

    make chain      # main job: installs the Python packages, then runs the chain bench at tt and prints the VCO frequency and divider ratio
    make test       # installs the Python packages and runs the measurement tests

`bash .ci/run` is what CI runs: it installs what it uses, runs `make test`, draws the layout (`make layout`, which writes build/gds/), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. `make signoff` runs `signoff run signoff/vco.toml` alone, and `signoff sim signoff/vco.toml BENCH --corner tt` runs one bench at one corner. `make char` and `make codes` rerun the characterisation behind the design notes, `make crossings` runs every bench of signoff/vco.toml at the five crossings of bench/crossings.toml, and `make layout-png` redraws the layout pictures in doc/ (all outside CI, minutes each).

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and the macro gotailless_vco |
| bench/ | ngspice benches (chain, tune, startup, idd, pushing, kvco, stress), the pin drive, the code table, the CML divider, bench/block/ for the drawn blocks alone, bench/char/ for characterisation and the crossing corners |
| measure/ | frequency, amplitude, start-up and stress measurements on the benches' wrdata output |
| layout/ | the klayout.db script that draws the core, the varactor pair and the bank, and its device primitives |
| signoff/ | vco.toml (the macro), tank.toml (the drawn blocks alone), the specification's vco.limits.toml, and the pending list |
| tests/ | tests of the measurements, their cases, and the planted faults |
| doc/ | design notes, the design review table and the layout pictures |
