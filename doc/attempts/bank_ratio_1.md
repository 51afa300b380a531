# bank_ratio, attempt 1: full-height met2 bands over the switch

The first drawing of vco_bank collected each switch terminal on full-height met2 bands over every source and
drain column of the split switch (`signoff run signoff/tank.toml`, bank_ac on the extraction).

Result: 9.2 fF between a and b in each unit, which sits in series with the two MIMs in the off state and
raised the off unit far above the schematic's 10 fF. Replaced by attempt 2.
