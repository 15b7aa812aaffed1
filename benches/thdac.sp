* thdac: output current against code, threshold and trim DACs
xb iref vbn ibdac ibpi vcc 0 bias
xdb ibdac vbdac vbcas vcc 0 dacbias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
rpi vcc ibpi 2k

* CODE PINS
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vbs bs 0 0

* DACS UNDER TEST
* outputs held at the cascode source voltage of the slicer preamp
vthp thp 0 0.5
vthn thn 0 0.5
xth thp thn b0 b1 b2 b3 b4 b5 b6 bs vbdac vcc 0 thdac unit=5 bits=7
vofp ofp 0 0.5
vofn ofn 0 0.5
xof ofp ofn b0 b1 b2 b3 b4 b5 0 bs vbdac vcc 0 thdac unit=1.31 bits=6

.control
set num_threads=1
op
let vddv = v(vdd)
setplot const
let vddv = op1.vddv
let ith = vector(255)
let iof = vector(127)
let code = 0
let ilow = 0
let ihigh = 0
let rest = 0
let bsv = 0
let bv = 0

* SIGNED CODE SWEEP
* the trim DAC sees the low six bits, so it is read for |code| < 64 only
let k = 0
while k lt 255
  let const.code = k - 127
  let const.rest = abs(code)
  let const.bsv = (code gt 0) * vddv
  alter vbs dc = $&bsv
  foreach pin vb0 vb1 vb2 vb3 vb4 vb5 vb6
    let const.bv = (rest - 2 * floor(rest / 2)) * vddv
    let const.rest = floor(rest / 2)
    alter $pin dc = $&bv
  end
  op
  let const.ith[k] = i(vthp) - i(vthn)
  if abs(code) lt 64
    let const.iof[code + 63] = i(vofp) - i(vofn)
  end
  destroy all
  let const.k = k + 1
end
setplot const

* FIGURES
let lsb = (ith[254] - ith[0]) / 254
let codes = vector(255) - 127
let inl = ith / lsb - codes
let dnl = ith[1,254] - ith[0,253]
let dnl = dnl / lsb - 1
let inl_max = vecmax(abs(inl))
let dnl_max = vecmax(abs(dnl))
let lsb_ua = lsb * 1e6
let fs_ua = ith[254] * 1e6
echo "th_lsb_ua = $&lsb_ua"
echo "th_fs_ua = $&fs_ua"
echo "th_inl_lsb = $&inl_max"
echo "th_dnl_lsb = $&dnl_max"

let olsb = (iof[126] - iof[0]) / 126
let ocodes = vector(127) - 63
let oinl = iof / olsb - ocodes
let odnl = iof[1,126] - iof[0,125]
let odnl = odnl / olsb - 1
let oinl_max = vecmax(abs(oinl))
let odnl_max = vecmax(abs(odnl))
let olsb_ua = olsb * 1e6
let ofs_ua = iof[126] * 1e6
echo "of_lsb_ua = $&olsb_ua"
echo "of_fs_ua = $&ofs_ua"
echo "of_inl_lsb = $&oinl_max"
echo "of_dnl_lsb = $&odnl_max"

* OUTPUT VOLTAGE
* full scale with the cascode source at 0.3 and 0.8 V, the range it spans over code and corner
let vbv = vddv
foreach pin vbs vb0 vb1 vb2 vb3 vb4 vb5 vb6
  alter $pin dc = $&vbv
end
alter vthn dc = 0.3
op
let const.ilow = -i(vthn)
alter vthn dc = 0.8
op
let const.ihigh = -i(vthn)
setplot const
let fs_span_pct = 100 * (ihigh - ilow) / abs(ith[254])
echo "th_fs_span_pct = $&fs_span_pct"
.endc
.end
