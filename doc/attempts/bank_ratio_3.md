# bank_ratio, attempt 3: switch and MIM sizes swept with the extracted wiring

`python3 bench/char/char.py bank` at tt: the bank unit with its switch width and MIM side as parameters, the
extracted terminal wiring lumped on each unit (a to b scaled with the switch width) and the bank's extracted
tank wiring added. At the drawn size (40 um, 7.15 um) it gives 2.74 and an on Q of 72, against 2.82 and 66
from the extraction.

Result: none of 24 sizes (switch 20 to 60 um, MIM 6.5 to 9 um) reached a ratio of 4 with an on Q of 50. A
ratio of 4 came only with a MIM that makes the unit step 54 fF or more (24 um switch, 8 um MIM: 4.03 with
Q 33.9), which the frequency plan cannot take. The bank's fixed tank wiring, about 39 fF differential, sits in
both states, so at the plan's 43 fF step the off unit would have to stay under about 8.7 fF with its wiring,
and the schematic's off unit alone is 10 fF.
