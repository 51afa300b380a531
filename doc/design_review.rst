Design review
=============

The faults that the design review found in the plan, with the case that shows each one, its severity, the fix and the test or run that covers it. Runs marked built exist in the project, and the others stand in the pending list. R2.1 and R2.2 came from a second reading of the plan, and DR15 on from the review of the AC-coupled varactor.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Off bank switch terminals at vdd reach about 2.6 V at ff_hot
     - Off terminals at a mid-rail reference, on terminals at ground
     - tune prints the bank switches' peak device voltage at every corner (built), 1.910 V at ff_hot
   * - DR2
     - serious
     - A 60 ns bench from en low ends before ss_cold settles
     - Benches start from the operating point with a kick, startup runs 300 ns
     - chain, tune, idd and pushing start from the operating point, startup runs 300 ns from en low (built)
   * - DR3
     - moderate
     - Buffer and core nfet drain-gate voltage over 1.95 V at ff_hot
     - Capacitive divider at the buffer input, vbn at or above 0.40 vdd
     - tune and startup print the core and buffer peak device voltages (built), device_stress and device_stress_startup met at every corner
   * - DR4
     - moderate
     - MIM spread pulls the top band to 2.54 GHz at ss_cold
     - Typical schematic designed for 2.20 to 2.74 GHz
     - coverage_high at ss_cold, 2.6445 GHz on the schematic (built); the extracted run is not built
   * - DR5
     - moderate
     - Lowest band tank Q under the inductor's 9.0
     - Q, Rp and current restated per band
     - supply_current and output_swing in band 7 (built), 3.73 mA and 1769 mVpp at worst
   * - DR6
     - moderate
     - A ringing tank gives a frequency and t90
     - Measurements fail below 0.5 V or when not settled
     - decaying-ring and narrowband-noise test cases, which must fail (built)
   * - DR7
     - serious
     - The pushing null multiplies gate noise by 1/k
     - Null dropped, gm_n/gm_p of 0.4 to 0.6
     - pushing met at every corner (built); the model's K_bias and noise terms are not built
   * - DR8
     - serious
     - Varactor capacitance turns back up inside 0.2 to 1.5 V
     - The varactor gates are AC-coupled from vvar, chosen from the swing-averaged C-V
     - char.py cv and ceff (built, the case held on the first cut); tuning_step from tune (built); the seven-point kvco bench is not built
   * - DR9
     - serious
     - The DAC pass tree carries vbn in subthreshold
     - vbn is a fixed tap, segments shorted near ground
     - startup_time at ss_cold in every band (built), 75.9 ns at worst
   * - DR10
     - serious
     - C_c holds about 1 V too much after en low
     - R_b 10 kohm and C_c 0.2 pF (R_b C_c of 2 ns)
     - startup_time and startup_envelope in every band at every corner (built)
   * - DR11
     - moderate
     - Buffer in class C draws 7 to 19 times its quiescent current
     - Capacitive input divider, divider with its own AC coupling
     - idd and output_swing (built)
   * - DR12
     - moderate
     - Common mode and amplitude at ss_cold far under the plan
     - Strong pfet pair, amplitude budgeted at 1.2 V at ss_cold
     - tune prints the tank amplitude of every band (built), 1.373 V in band 7 at ss_cold; the model's amplitude is not built
   * - DR13
     - moderate
     - Switch target gave a branch Q under 50
     - On unit of 50 fF needs under 26 ohm
     - the model's block run of a bank unit (not built)
   * - DR14
     - moderate
     - The CPU budget left out the model and the faults
     - Kick-started short transients, timed benches
     - the CI log gives the time of each signoff run (built); the model and its fault are not built
   * - R2.1
     - serious
     - The plan states that frequency falls with vtune, and it rises
     - Frequency rises with vtune, stated in the pin table
     - tuning_step in tune, f rises by at least 10 MHz over each half range in every band (built), 23.4 MHz at worst
   * - R2.2
     - serious
     - Core nfet drain-gate can pass 1.95 V at ff_hot, never measured
     - Peak terminal voltages recorded in tune and startup, with rows at 1.95 V
     - device_stress and device_stress_startup (built); with vtune at 0 V and at vdd (the stress bench) not built
   * - DR15
     - serious
     - At ff, 85 C, 1.71 V vvar of 1.11 V lets the gate reach inversion and Kvco falls to zero at the top
     - vvar at 0.687 of vdd, chosen at the crossings
     - char.py ceff at ff_hot_1v71, monotonic with a last step of -1.9 fF (built); the kvco bench and the crossing runs are not built
   * - DR16
     - moderate
     - C_v at three times the varactor keeps 0.68 of the span, so overlap falls to about 17 MHz
     - Varactor sized with the span after C_v budgeted at each corner
     - band_overlap and band_overlap_mismatch (built), 26.5 MHz at ss_cold
   * - DR17
     - moderate
     - Both R_v load the vvar divider, so the gates settle in 28 to 35 ns
     - Settling budgeted with the R_v load
     - char.py vref, gate tau 26.2 ns at ss_cold (built); startup prints the frequency 100 ns after en (built)
   * - DR18
     - moderate
     - With vtune at 0 V the gate-to-well voltage reaches 1.97 V at ff, -40 C, 1.89 V
     - Stress checked with vtune at 0 V and at vdd
     - char.py stress (built, the case holds, about 2.02 V expected in the top band); the stress bench is not built and the case is pending
   * - DR19
     - moderate
     - A two-nfet stack for vvar moves against the C-V at the corners
     - vvar is a resistor divider
     - char.py vref and ceff at four corners (built); the kvco bench is not built
