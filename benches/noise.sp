DAPIX output noise with the mixer switches held
* ---------------------------------------------------------------------------
* noise.sp  output noise estimate with the switches held
* ---------------------------------------------------------------------------

.include held_path.spice

.control
set num_threads=1
noise v(rf_p, rf_n) vbip lin 3 2.47e9 2.49e9
setplot noise1
let density      = onoise_spectrum[1]
let path_gain_db = 20*log10(onoise_spectrum[1]/inoise_spectrum[1])
echo "path_gain_db = $&path_gain_db"

* A dead path is quiet, so the noise figure is given only where the path
* from BBI_P to the output has gain. Without it the row is not measured.
if path_gain_db > -10
  let output_noise_dbm_hz = 10*log10(density^2/100/1e-3)
  echo "output_noise_dbm_hz = $&output_noise_dbm_hz"
end
.endc
.end
