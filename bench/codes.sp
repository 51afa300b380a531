* bias code of each band
* The lowest code that starts within 100 ns at ss_cold with the next lower code still
* starting, so one DAC step of threshold shift leaves the band running (char.py codes).
.param code = {band == 0 ? 3 : band == 1 ? 3 : band == 2 ? 3 : band == 3 ? 3 :
+              band == 4 ? 3 : band == 5 ? 4 : band == 6 ? 4 : 4}
