core: differential admittance of vco_core at its bias codes, driven tank
.param band = 0 point = 0 vt = 0.85
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.param offset = 0 pgate = 0 amp = 1.6 phase = -1
.param third = {phase < 0 ? 0 : @THIRD@}
.include @BENCH@/drive.sp

* the run's own code, which overrides the band's from codes.sp
.param code = 3

* vbn from the DAC, with a bench offset for K_bias
Xdac bias0 bias1 bias2 en vbn_dac vdd 0 vco_bias_dac
Voffset vbn_dac vbn dc {offset}

* pfet gates brought out of the core, each behind a DC shift from its tank node
@PGATE_CORE@
Xcore tankp tankn vbn en vdd 0 pgatep pgaten vco_core_pgate
Vpgatep pgatep tankp dc {pgate}
Vpgaten pgaten tankn dc {pgate}

* tank nodes in antiphase about a floating common mode
* The core sets its own common mode on the bench capacitor, as it does in the oscillator. Some
* runs add a third harmonic at a given phase, because the tank's third harmonic changes the
* core's fundamental current enough to move the frequency.
Vp tankp hp sin(0 {amp / 2} @FREQ@ 0 0 0)
Vp3 hp cm sin(0 {third * amp / 2} {3 * @FREQ@} 0 0 {phase})
Vn tankn hn sin(0 {amp / 2} @FREQ@ 0 0 180)
Vn3 hn cm sin(0 {third * amp / 2} {3 * @FREQ@} 0 0 {phase + 180})
Ccm cm 0 2p

* KLU gives the default solver's waveforms in less CPU time; it is kept off .noise runs.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code @CODES@
  foreach offset @OFFSETS@
    foreach pgate @PGATES@
      foreach phase @PHASES@
        * one shift at a time, and the harmonic runs at the nominal bias only
        if $offset = 0 or $pgate = 0
          if $phase < 0 or ($offset = 0 and $pgate = 0)
            foreach amp @AMPLITUDES@
              alterparam code = $code
              alterparam offset = $offset
              alterparam pgate = $pgate
              alterparam phase = $phase
              alterparam amp = $amp
              reset
              save tankp tankn vp#branch vn#branch
              tran @STEP@ @STOP@ @START@
              linearize
              let vd = v(tankp) - v(tankn)
              let id = (i(vn) - i(vp)) / 2
              wrdata core_c{$code}_o{$offset}_g{$pgate}_p{$phase}_a{$amp}.txt vd id
              destroy all
            end
          end
        end
      end
    end
  end
end
.endc
.end
