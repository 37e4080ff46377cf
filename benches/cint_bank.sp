C_int bank capacitance between VG and VOUT through the switches at 1 MHz, codes 1 and 7

.param cb0=1 cb1=0 cb2=0

Vdd vdda 0 {vdd}
Vmid vmid 0 {vdd/2}

* VG held at VMID as the OTA holds it, AC drive on VOUT
Vvg vg vmid dc 0 ac 0
Vout vout vmid dc 0 ac 1

XCINT vdda 0 vg vout vmid c0 c1 c2 daerc_cint
Vc0 c0 0 {vdd*cb0}
Vc1 c1 0 {vdd*cb1}
Vc2 c2 0 {vdd*cb2}

.control
set num_threads=1
let c1 = -1
let c7 = -1

foreach code 1 7
  if $code = 1
    alterparam cb1 = 0
    alterparam cb2 = 0
  else
    alterparam cb1 = 1
    alterparam cb2 = 1
  end
  reset
  ac lin 1 1meg 1meg
  let cap = mag(i(vvg))/(2*pi*1e6)
  set acplot = $curplot
  setplot const
  if $code = 1
    let c1 = {$acplot}.cap
  else
    let c7 = {$acplot}.cap
  end
  destroy $acplot
end

if c1 <= 0
  echo "cint_bank: no capacitance at code 1"
  quit 1
end
if c7 <= 0
  echo "cint_bank: no capacitance at code 7"
  quit 1
end

let c1_pf = c1*1e12
let c7_pf = c7*1e12
let span = c7/c1
echo "c1_pf = $&c1_pf"
echo "c7_pf = $&c7_pf"
echo "span_ratio = $&span"
.endc
.end
