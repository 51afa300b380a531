# gotailless-vco

gotailless-vco is a 2.4 GHz LC VCO hard macro on SKY130 (sky130A) for the fractional-N synthesizer of a 2.4 GHz wireless microcontroller. The core is a tail-less complementary cross-coupled pair. The pfet pair is DC-coupled and sets the tank common mode, and the nfet gates are AC-coupled from the opposite tank node and biased from a resistor-string DAC, so the bias can be stepped per capacitor band. The tank has pfet_01v8 accumulation varactors, a 3-bit switched MIM bank and a lumped 5 nH inductor, and a pseudo-differential buffer drives a CML divide-by-2.

```
  bias[2:0] --> [vco_bias_dac] --vbn--> [vco_core] <-- en        [vco_buffer] --> outp, outn
                                           |    |                   ^     ^        (bench: CML /2)
                                 tankp ====+====+===================+=====|=====+======+
                                 tankn ====+====+=========================+=====+======+
                          [vco_inductor] --+              band[2:0], en -> [vco_bank]
                                                               vtune ----> [vco_varactor]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V), ground |
| en | input | enable, active high |
| band0..band2 | input | capacitor band, the number of units switched in (0 is the top band, 7 the lowest) |
| bias0..bias2 | input | nfet gate-bias code (0 lowest vbn) |
| vtune | input | varactor control, 0.2 to 1.5 V. Frequency rises with vtune |
| outp, outn | output | buffer outputs into the divider clock input |

## Results

| Figure | Value | Run | Source |
|---|---|---|---|
| VCO frequency, band 3, vtune 0.85 V, code 7 | 2.751 GHz | `make chain` (chain bench, tt) | schematic |
| Divider ratio | 2.000 | `make chain` (chain bench, tt) | schematic |
| Tank amplitude, differential peak | 1.77 V | `make chain` (chain bench, tt) | schematic |

Every other row of the specification is still open and listed in `signoff/pending`.

## Bias code per band

The code table is not fixed yet. The chain bench uses code 7 in band 3. A first schematic run of the core at ss_cold, from a core bench outside the project with an ideal vbn source, stopped oscillating at 0.5 of vdd in a high-capacitance setting and ran at 0.55 of vdd, so the low bands will need codes near the top of the range.

## Set-up and use

`signoff` is a required tool: the project's sign-off command, with ngspice and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.

    make chain      # main job: the chain bench at tt, prints VCO frequency and divider ratio
    bash .ci/run    # installs what it uses, runs the tests (make test), then signoff run

`make test` runs the measurement tests, and `make signoff` runs `signoff run signoff/vco.toml`.
