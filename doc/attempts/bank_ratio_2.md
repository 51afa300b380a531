# bank_ratio, attempt 2: thin terminal strips and narrow tank risers

Thin met2 strips on the two diffusion edges (a below, b above) in place of the full-height bands, and the
met4 tank risers narrowed to 0.8 um where they pass under the other bus (`signoff run signoff/tank.toml`,
bank_ac on the extraction).

Result: a to b fell from 9.2 to 7.3 fF a unit and tank to tank from 23.7 to 16.0 fF, but the ratio was 2.82
at tt, 3.01 at ss_cold and 2.64 at ff_hot against 4, with the on Q at 61.7 or more. This is the drawing that
the design keeps.
