* thdac: threshold and trim DAC current against code, under the slicer's cascodes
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
vo0 o0 0 0
vo1 o1 0 0
vo2 o2 0 0
vo3 o3 0 0
vo4 o4 0 0
vo5 o5 0 0
vos os 0 0

* DACS UNDER TEST
* One slicer's DACs, cascodes and keep-alive sinks as in cells/slicer.spice. The emitters
* sit 1.35 V under vcc, where the input common mode at vcc - 0.5 V puts them, and vep and
* ven carry the current of each side.
vem em 0 {vcc-1.35}
vep em ep 0
ven em en 0
XMcp ep vbcas cp 0 sg13_hv_nmos w=36u l=0.45u ng=6
XMcn en vbcas cn 0 sg13_hv_nmos w=36u l=0.45u ng=6
XMkp cp vbdac 0 0 sg13_hv_nmos w=1.1u l=2.2u
XMkn cn vbdac 0 0 sg13_hv_nmos w=1.1u l=2.2u
xth cp cn b0 b1 b2 b3 b4 b5 b6 bs vbdac vcc 0 thdac
xof cp cn o0 o1 o2 o3 o4 o5 os vbdac vcc 0 trimdac

.control
set num_threads=1
op
let vddv = v(vdd)
setplot const
let vddv = op1.vddv
let ith = vector(255)
let iof = vector(127)
let code = 0
let rest = 0
let bsv = 0
let bv = 0
let drain = 0
let vdsat = 0

* THRESHOLD SWEEP
* positive codes sink from en, so the signed current is i(ven) - i(vep)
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
  let const.ith[k] = i(ven) - i(vep)
  if k eq 254
    let const.drain = v(xth.d6)
    let const.vdsat = @n.xth.xmu6.nsg13_hv_nmos[vdss]
  end
  destroy all
  let const.k = k + 1
end
setplot const
foreach pin vb0 vb1 vb2 vb3 vb4 vb5 vb6 vbs
  alter $pin dc = 0
end

* TRIM SWEEP
let k = 0
while k lt 127
  let const.code = k - 63
  let const.rest = abs(code)
  let const.bsv = (code gt 0) * vddv
  alter vos dc = $&bsv
  foreach pin vo0 vo1 vo2 vo3 vo4 vo5
    let const.bv = (rest - 2 * floor(rest / 2)) * vddv
    let const.rest = floor(rest / 2)
    alter $pin dc = $&bv
  end
  op
  let const.iof[k] = i(ven) - i(vep)
  destroy all
  let const.k = k + 1
end
setplot const

* FIGURES
* The margin is the MSB units' drain voltage above their saturation voltage at full scale.
* LSB and INL from the line through the end points, DNL from adjacent codes
let lsb = (ith[254] - ith[0]) / 254
let codes = vector(255) - 127
let inl = (ith - ith[0]) / lsb - codes - 127
let dnl = ith[1,254] - ith[0,253]
let dnl = dnl / lsb - 1
let inl_max = vecmax(abs(inl))
let dnl_max = vecmax(abs(dnl))
let lsb_ua = lsb * 1e6
let fs_ua = (ith[254] - ith[127]) * 1e6
echo "th_lsb_ua = $&lsb_ua"
echo "th_fs_ua = $&fs_ua"
echo "th_inl_lsb = $&inl_max"
echo "dnl_max_lsb = $&dnl_max"

let olsb = (iof[126] - iof[0]) / 126
let ocodes = vector(127) - 63
let oinl = (iof - iof[0]) / olsb - ocodes - 63
let odnl = iof[1,126] - iof[0,125]
let odnl = odnl / olsb - 1
let oinl_max = vecmax(abs(oinl))
let odnl_max = vecmax(abs(odnl))
let olsb_ua = olsb * 1e6
let ofs_ua = (iof[126] - iof[63]) * 1e6
echo "of_lsb_ua = $&olsb_ua"
echo "of_fs_ua = $&ofs_ua"
echo "of_inl_lsb = $&oinl_max"
echo "of_dnl_lsb = $&odnl_max"
echo "th_fs_drain_v = $&drain"
let x = drain - vdsat
echo "th_fs_margin_v = $&x"
.endc
.end
