* ramp noise case: nothing on rn (the probe driven from a noiseless source);
* the estimates must print 9999, not a small noise figure.
.temp 27
Vin in 0 dc 0 ac 1
Rin in 0 1k
Vq q 0 1
Gi x 0 q 0 1m
Vrh x 0 0
Hrn rn 0 Vrh 1
.control
set tk_s = 300.15
set cramp_s = 1e-12
set noise_src = Vin
.endc
.control
set ramp_d = 32
set ramp_spacing = 337
.endc
.include benches/lib/ramp_noise.sp
.control
if (ramp_dark_uv eq 9999) & (ramp_mid_uv eq 9999) & (ramp_full_uv eq 9999)
  echo "case_result = pass"
else
  echo "case_result = fail"
end
.endc
.end
