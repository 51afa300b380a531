Design review
=============

The faults found in the plan, with the case that shows each one, its severity, the fix and the test or run that covers it. A run marked "not built" does not exist yet.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Off bank switch terminals at vdd reach about 2.6 V at ff_hot
     - Off terminals at a mid-rail reference, on terminals at ground
     - tune at ff_hot, peak off-switch voltage (not built)
   * - DR2
     - serious
     - A 60 ns bench from en low ends before ss_cold settles
     - Benches start from the operating point with a kick; startup runs 300 ns
     - chain bench starts from the operating point (built); startup (not built)
   * - DR3
     - moderate
     - Buffer and core nfet drain-gate voltage over 1.95 V at ff_hot
     - Capacitive divider at the buffer input, vbn at or above 0.40 vdd
     - tune at ff_hot, peak drain-gate voltages (not built)
   * - DR4
     - moderate
     - MIM spread pulls the top band to 2.54 GHz at ss_cold
     - Typical schematic designed for 2.20 to 2.74 GHz
     - coverage rows (not built)
   * - DR5
     - moderate
     - Lowest band tank Q under the inductor's 9.0
     - Q, Rp and current restated per band
     - supply_current, output_swing in band 7 (not built)
   * - DR6
     - moderate
     - A ringing tank gives a frequency and t90
     - Measurements fail below 0.5 V or when not settled
     - decaying-ring and small-envelope test cases (built)
   * - DR7
     - serious
     - The pushing null multiplies gate noise by 1/k
     - Null dropped, gm_n/gm_p of 0.4 to 0.6
     - model prints K_bias and both noise terms (not built)
   * - DR8
     - serious
     - Varactor capacitance turns back up inside 0.2 to 1.5 V
     - Characterise C-V at each corner, choose common mode and length
     - C-V and swing-averaged runs recorded in the design notes (built, and the case holds); tune three-point and seven-point sweep (not built)
   * - DR9
     - serious
     - The DAC pass tree carries vbn in subthreshold
     - vbn is a fixed tap, segments shorted near ground
     - startup_time at ss_cold (not built)
   * - DR10
     - serious
     - C_c holds about 1 V too much after en low
     - R_b 10 kohm, C_c 0.3 pF
     - startup rows at ss_cold (not built)
   * - DR11
     - moderate
     - Buffer in class C draws 7 to 19 times its quiescent current
     - Capacitive input divider, divider with its own AC coupling
     - idd and output_swing (not built); buffer block run at three corners gave 12 to 13 percent over quiescent
   * - DR12
     - moderate
     - Common mode and amplitude at ss_cold far under the plan
     - Strong pfet pair, amplitude budgeted at 1.2 V at ss_cold
     - first core run at ss_cold gave 0.74 V common mode and 1.62 V peak (built); tune amplitudes (not built)
   * - DR13
     - moderate
     - Switch target gave a branch Q under 50
     - On unit of 50 fF needs under 26 ohm
     - model block run of a bank unit (not built)
   * - DR14
     - moderate
     - The CPU budget left out the model and the faults
     - Kick-started short transients and timed benches
     - signoff run of the first cut took 22 s with the chain bench alone (built)
   * - R2.1
     - serious
     - The plan states that frequency falls with vtune; it rises
     - Frequency rises with vtune, stated in the pin table
     - tuning_sign in the pending list (not built)
   * - R2.2
     - serious
     - Core nfet drain-gate can pass 1.95 V at ff_hot, never measured
     - Record peak terminal voltages in tune and startup
     - device_stress in the pending list (not built)
