startup: enable edge to a settled envelope, band from the row
.include ../netlist/gotailless_vco.sp
.include cml_div2.sp
.include top_wiring.sp

.param vt = 0.85 dvdd = 0
.param en_start = 0 en_final = 1 en_at = 5n
.include drive.sp

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn gotailless_vco
Xind tankp tankn vco_inductor
Xwire tankp tankn outp outn 0 vco_top_wiring
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* tank noise, the start-up seed
* The .noise run of the tank with the core off and the drawn leaves extracted (char.py noise)
* gives its current noise at resonance, sqrt(4kT/Rp) at 27 C, listed per band in A/rtHz. A held
* Gaussian sample of sigma and hold time ts has a one-sided density of 2 sigma^2 ts
* sinc^2(f ts), so sigma = density / sqrt(2 ts sinc^2) with the sinc taken at 2.45 GHz (0.904
* for 100 ps).
* The hold time is 100 ps because every new sample is a breakpoint. At 50 ps the eight bands
* took 1.31 times the CPU at tt for the same t90 within 1 ns, and at 10 ps 1.8 times that.
.param noise_density = {band == 0 ? 4.49p : band == 1 ? 4.61p : band == 2 ? 4.73p :
+                       band == 3 ? 4.84p : band == 4 ? 4.95p : band == 5 ? 5.05p :
+                       band == 6 ? 5.15p : 5.25p}
.param noise_ts = 100p
.param noise_sinc = {sin(3.14159265 * 2.45g * noise_ts) / (3.14159265 * 2.45g * noise_ts)}
.param noise_sigma = {noise_density / sqrt(2 * noise_ts) / noise_sinc}
Inoise tankp tankn dc 0 trrandom(2 {noise_ts} 0 {noise_sigma} 0)

* KLU gives the default solver's waveforms in less CPU time; it is kept off .noise runs.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probe_save.sp
save en
* 200 ns leaves 120 ns after the slowest t90. The 300 ns runs of every band at the three
* corners, cut at 200 ns, gave the same t90 and final amplitude within 0.03 % and the envelope
* deviation within 0.35 points.
tran 10p 200n
linearize
.include probe_vectors.sp
wrdata startup.txt vtank en $probes
.endc
.end
