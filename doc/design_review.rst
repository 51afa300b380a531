Design review
=============

The faults that the design review found in the plan, with the case that shows each one, its severity, the fix and the test or run that covers it. Runs marked built exist in the project. R2.1 and R2.2 came from a second reading of the plan, DR15 on from the review of the AC-coupled varactor, and DR20 on from the review of the drawn leaves.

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
     - chain, tune, idd and pushing start from the operating point, startup runs 200 ns from en low, 120 ns past the slowest t90 (built)
   * - DR3
     - moderate
     - Buffer and core nfet drain-gate voltage over 1.95 V at ff_hot
     - Capacitive divider at the buffer input, vbn at or above 0.40 vdd
     - tune and startup print the core and buffer peak device voltages (built), device_stress and device_stress_startup met at every corner
   * - DR4
     - moderate
     - MIM spread pulls the top band to 2.54 GHz at ss_cold
     - Typical schematic designed for 2.20 to 2.74 GHz
     - coverage_high at ss_cold on the extracted core and varactor (built), 2.6095 GHz after the centring MIM was re-sized for the extraction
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
     - pushing met at every corner (built); the model bench prints K_bias and the gate-bias and varactor-gate phase-noise terms at each corner (built), K_bias 9.6 to 24.9 MHz/V and the gate-bias term -134.6 dBc/Hz at worst (ss_cold, CI run of 5d54368); K_bias leaves out the third harmonic's change with vbn, so both are optimistic
   * - DR8
     - serious
     - Varactor capacitance turns back up inside 0.2 to 1.5 V
     - The varactor gates are AC-coupled from vvar, chosen from the swing-averaged C-V
     - char.py cv and ceff (built, the case held on the first cut); tuning_step from tune (built); the kvco bench (built), Kvco positive at every corner and crossing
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
     - tune prints the tank amplitude of every band (built), 1.373 V in band 7 at ss_cold; the model's describing-function amplitude is compared with the 24 oscillator runs at each corner (built), within 0.84 %
   * - DR13
     - moderate
     - Switch target gave a branch Q under 50
     - On unit of 50 fF needs under 26 ohm
     - bank_ac on the extracted bank in signoff/tank.toml (built), on Q 61.7 at worst (ss_cold); the model bench's bank drive runs give the unit on and off and their loss at each corner (built), an on unit of 53.3 fF and 12.6 uS at tt, a Q of 64.7 (schematic bank)
   * - DR14
     - moderate
     - The CPU budget left out the model and the faults
     - Kick-started short transients, timed benches
     - the CI log gives the time of each signoff run and the model bench its own time a step (built); CI of 62251c4 took 23.7 minutes, with the model bench at about 530 s of ngspice CPU a corner and the two faults at 216 s
   * - R2.1
     - serious
     - The plan states that frequency falls with vtune, and it rises
     - Frequency rises with vtune, stated in the pin table
     - tuning_step in tune, f rises by at least 10 MHz over each half range in every band (built), 23.4 MHz at worst
   * - R2.2
     - serious
     - Core nfet drain-gate can pass 1.95 V at ff_hot, never measured
     - Peak terminal voltages recorded in tune and startup, with rows at 1.95 V
     - device_stress and device_stress_startup (built), and the stress bench with vtune at 0 V and at vdd (built, the case holds at ff_hot, 1.967 V, and stands in the pending list)
   * - DR15
     - serious
     - At ff, 85 C, 1.71 V vvar of 1.11 V lets the gate reach inversion and Kvco falls to zero at the top
     - vvar chosen at the crossings
     - the kvco bench (built): Kvco stays positive at every corner and crossing, but the spread is 9.13 at ss_cold (CI run of 5d54368) and 25.46 at ff_hot_1v71 (make crossings on 5d54368) against 8, so the case partly holds and stands in the pending list; the crossing runs (make crossings, built)
   * - DR16
     - moderate
     - C_v at three times the varactor keeps 0.68 of the span, so overlap falls to about 17 MHz
     - Varactor sized with the span after C_v budgeted at each corner
     - band_overlap and band_overlap_mismatch (built), 23.9 MHz at ss_cold with the core and varactor extracted
   * - DR17
     - moderate
     - Both R_v load the vvar divider, so the gates settle in 28 to 35 ns
     - Settling budgeted with the R_v load
     - char.py vref, gate tau 22.9 ns at ss_cold on 5d54368 (built); startup prints the frequency 100 ns after en (built)
   * - DR18
     - moderate
     - With vtune at 0 V the gate-to-well voltage reaches 1.97 V at ff, -40 C, 1.89 V
     - Stress checked with vtune at 0 V and at vdd
     - the stress bench (built): 1.937 V at ff_hot (CI run of 5d54368) and 1.992 V at ff_cold_1v89 (make crossings on 5d54368), so the case holds at that crossing and stands in the pending list
   * - DR19
     - moderate
     - A two-nfet stack for vvar moves against the C-V at the corners
     - vvar is a resistor divider
     - char.py vref and ceff at four corners (built); the kvco bench (built)
   * - DR20
     - serious
     - The bank's switch-terminal wiring, about 36 fF differential in band 0, was not yet in the macro benches, and would pull the top of the range to about 2.52 GHz at ss_cold
     - Re-centre once every leaf runs from its extraction, keeping 20 MHz at both ends at every corner and crossing
     - coverage_high and coverage_low with every leaf extracted and the macro's extracted top-level loads (built), 2.5827 GHz at ss_cold and 2.3025 GHz at ff_hot in the CI run of 5d54368; make crossings on 5d54368 (built), 40.1 MHz above 2.52 GHz at ff_cold_1v89 and 44.5 MHz below 2.36 GHz at ss_cold_rc_low, with every binding row met; the drawn macro's tuning-ends deck on its full extraction (built), at least 40.3 MHz above 2.52 GHz and 44.3 MHz below 2.36 GHz at the six crossings (make macro-crossings on 5d54368) after the centring MIMs gave up the excess of the extracted top-level parasitics, 18.65 to 18.30 um
   * - DR21
     - serious
     - At ss_cold channel 2420 falls to band 1 at vtune near 0.22 V, and between bands 4 and 7 the midpoint lies about 1 MHz under the upper band's reach
     - Final decision at about 0.6 of the step above the lower band's count, from the model's curves
     - band_search_logic in signoff/macro.toml (built): the decision at 9/16 of the step, every channel from 2402 to 2480 MHz reached within vtune 0.25 to 1.45 V at the three corners' model tables, at least 0.273 V inside those limits (CI run of 5d54368), with 2.26 MHz counts (M = 18, window = 255)
   * - DR22
     - serious
     - A 3 us search run can't both fit and resolve a band
     - The count window is a static input port, and the run takes about 4 us with at least 100 counts
     - band_search_closed in signoff/macro.toml (built): the routed RTL under d_cosim with window = 26 from its input port, band 2 and code 3 at tt, ss_cold and ff_hot in 3.80 us from start with at least 102 counts a window (CI run of 5d54368); a corner takes about 13 CPU-minutes (ss_cold alone, 783 s of user time), not the plan's 650 s
   * - DR23
     - serious
     - Extracted leaves everywhere take CI past 30 minutes on 8 cores
     - Configurations side by side, the tune bench shortened to its measured window, one shared probe list, a CPU table with measured times
     - the CI log gives each configuration's time and the README its total (built). With the band search the CI run of b2712f2 took 35.5 minutes and 238.7 CPU-minutes on 8 cores, over both budgets. With KLU in the transient decks, xtrtol and bypass in the closed-loop deck and two CI lanes, CI runs on clean clones of b80b430, 86c3788, 1921ae4 and 5d54368 took 23.4, 26.1, 27.0 and 22.4 minutes and 138.4, 157.6, 162.4 and 129.1 CPU-minutes
   * - DR24
     - moderate
     - Ideal wire loads in the macro subcircuit fail LVS once the macro is drawn, and a probe two levels into a drawn cell does not resolve
     - Wiring loads in a bench-side subcircuit, probes on named nets and pins
     - the bank's switch terminals are named nets of vco_bank (a0 to a6, b0 to b6) and the tune, startup and stress benches probe them on the extraction (built); the macro's schematic holds only the drawn leaves and centring MIMs and matches its layout in signoff/macro.toml (built), the top-level parasitics are the bench-side subcircuit vco_top_wiring, written from the extraction by make top-wiring (built), and the macro's own row probes only its pins (built)
   * - DR25
     - moderate
     - The bank and buffer faults patched only schematics, which would fail the match once those blocks run from extraction
     - A fault in a drawn block patches its drawing and its schematic together and is rebuilt by its build command
     - signoff's faults check (built): bank_unit_weight caught by band_overlap and buffer_input_phase by function_tt, each with its layout redrawn (CI run of 5d54368); under bank_unit_weight band_overlap read -9.2 to -22.2 MHz over the three corners in that run
   * - DR26
     - moderate
     - A missing or stopped divider output, a stale count or a target out of range runs the search to band 0 or 7 with no flag, and a 12-bit count wraps in band 0 at ff_hot
     - Saturating counter, count floor and ceiling, count time-out and an error output with done low
     - band_search_logic in signoff/macro.toml (built): fb absent from reset, fb stopping mid-search and targets 5% beyond each end of the range each end with error high and done low, and band_search_reset finds no unknown output
   * - DR27
     - moderate
     - The plan counted 31 DAC units where the DAC has 43
     - 43 units, the switched segments together at the grounded end
     - LVS of vco_bias_dac in signoff/tank.toml and its dac_codes row (built), vbn over vdd within 0.4% of 18/35 at code 3 and 0.5% of 20/37 at code 4 at the three corners, and 29.3 mV at least between adjacent codes
   * - C1
     - moderate
     - Pushing 120.6 MHz/V at ff, 1.71 V, -40 C, vvar a fixed fraction of vdd
     - vvar string on a diode, 0.47 V per volt of vdd
     - pushing_fast_cold_low_supply in signoff/vco.toml (built), 95.9 MHz/V

Review runs of the first circuit
--------------------------------

A review run of the first circuit (chain deck, bands 0, 3 and 7 at vtune 0.2, 0.85 and 1.5 V, code 7, schematic) found four faults that the corner rows would hit. They are the first test cases of the project's tuning, Kvco and stress rows.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3.1
     - serious
     - Tuning flat or falling above vtune 0.85 V, band 0 at ff_hot 3.1441 GHz at 0.85 V and 3.1432 GHz at 1.5 V (DR8 held)
     - Varactor gates AC-coupled from vvar
     - tuning_step and the kvco bench at every corner (built), Kvco positive at every corner and crossing; the spread row is open
   * - R3.2
     - serious
     - Range too high, lowest point 2.460 GHz at ff_hot and 2.478 GHz at ff, 85 C, 1.71 V, over the 2.36 GHz limit
     - About 0.15 pF more differential capacitance, typical range re-centred, then the centring MIM re-sized after extraction
     - coverage_low at ff_hot, 2.2835 GHz with the core and varactor extracted (built), and make crossings
   * - R3.3
     - serious
     - Overstress at ff_hot, code 7, band 3: core nfet gate-source 1.97 V, core pfet source-drain 1.96 V
     - Bias codes 3 and 4, C_c 0.2 pF
     - device_stress and device_stress_startup (built), 1.912 and 1.914 V at ff_hot
   * - R3.4
     - serious
     - Pushing of -206 MHz/V at tt, band 3, against 120 MHz/V, through the DC-coupled varactor
     - Varactor AC-coupled from its own divider
     - pushing at every corner (built), 79.6 MHz/V at worst (CI run of 5d54368); make crossings for the 1.71 V corners
