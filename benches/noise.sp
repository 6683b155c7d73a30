ota_fc input-referred noise in unity feedback

vdd vdd 0 {vdd}
vinp inp 0 dc {vicm} ac 1
xdut vdd 0 inp inn out ota_fc
vshift out inn {vocm - vicm}

.control
noise v(out) vinp dec 50 1 1meg

* Read the density at grid points of the spectrum, and refuse a grid that misses them
setplot noise1
let freq = real(frequency)
let index = vector(length(freq))
let at_10 = vecmin(index + 1e9 * (freq lt 9.99))
let at_1k = vecmin(index + 1e9 * (freq lt 999))
let at_100k = vecmin(index + 1e9 * (freq lt 99.9k))
let at_1m = vecmin(index + 1e9 * (freq lt 999k))
let grid_error = abs(freq[at_10] / 10 - 1) + abs(freq[at_1k] / 1k - 1) + abs(freq[at_100k] / 100k - 1) + abs(freq[at_1m] / 1meg - 1)
wrdata noise_spectrum.txt inoise_spectrum
if grid_error lt 1e-6
  let vn_10_nv = 1e9 * inoise_spectrum[at_10]
  let vn_1k_nv = 1e9 * inoise_spectrum[at_1k]
  let vn_100k_nv = 1e9 * inoise_spectrum[at_100k]
  let vn_1m_nv = 1e9 * inoise_spectrum[at_1m]

  * Take the integral that ngspice makes of the spectrum from 1 Hz to 1 MHz
  let vn_int_uv = 1e6 * noise2.inoise_total
  print vn_100k_nv vn_int_uv vn_10_nv vn_1k_nv vn_1m_nv
else
  echo "noise: the frequency grid misses 10 Hz, 1 kHz, 100 kHz or 1 MHz"
end
.endc

.end
