DAERC integrator after release: input impedance, transimpedance and noise at every C_int code

.param cb0=1 cb1=0 cb2=0

* supplies and bias, 10 uA sunk from IBIAS
Vdd vdda 0 {vdd}
Ibias ibias 0 10u
Ven en_src 0 {vdd}
Ren en_src en 1k
xbias vdda 0 ibias en ib_ota ib_hlp ib_cmp ib_thr daerc_bias
xdcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VMID from the threshold string at the 0 mV tap
Vtap tap_src 0 0
Rtap0 tap_src tap0 1k
Rtap1 tap_src tap1 1k
xthr vdda 0 ib_thr en 0 tap0 tap1 vmid vth daerc_thresholds

* released: phi1 and phi1d low, phi2 high, sensor mode, RES_P held
Vphi1d phi1d_src 0 0
Rphi1d phi1d_src phi1d 200
Vphi2 phi2_src 0 {vdd}
Rphi2 phi2_src phi2 200
Vexc exc_src 0 0
Rexc exc_src exc 1k
Vtest test_src 0 {vdd/2}
Rtest test_src test 50
xfe vdda 0 exc resp vg vmid test 0 phi1d 0 daerc_frontend
Cp vg resp 3.2p

.include cells/daerc_integrator.spice
xint vdda 0 ib_ota ib_hlp vg vout vmid phi1d phi2 c0 c1 c2 daerc_integrator
Vc0 c0_src 0 {vdd*cb0}
Rc0 c0_src c0 1k
Vc1 c1_src 0 {vdd*cb1}
Rc1 c1_src c1 1k
Vc2 c2_src 0 {vdd*cb2}
Rc2 c2_src c2 1k

* The integrator has no DC path once released. 10 GOhm sets the operating point and is
* 7000 times the impedance of 1.05 pF at 100 kHz, so it does not load the AC figures.
Rdc vout vg 10g

* comparator input on VOUT, C_AZ into the preamp gate
XCAZ vout caz sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XPRE 0 caz 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vaz vaz 0 {vdd/2}
Raz caz vaz 10k

* test current into VG
Iin 0 vg dc 0 ac 1

.control
set num_threads=1
save vg vout

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = $b0 + 2*$b1 + 4*$b2
      if code > 0
        alterparam cb0 = $b0
        alterparam cb1 = $b1
        alterparam cb2 = $b2
        reset

        * Z_in and the transimpedance, 20 points a decade from 90 kHz to 2.2 MHz
        ac dec 20 90k 2.2meg
        let zvg = v(vg)
        let hvout = v(vout)
        let n = length(frequency)
        let k = 0
        while k < n
          let f = real(frequency[k])
          let zr = real(zvg[k])
          let zi = imag(zvg[k])
          let hr = real(hvout[k])
          let hi = imag(hvout[k])
          echo "ac $&code $&f $&zr $&zi $&hr $&hi"
          let k = k + 1
        end
        destroy

        * output noise at VOUT from 10 kHz, below which it acts as drift
        noise v(vout) iin dec 20 10k 100meg
        let vn = onoise_total
        echo "noise $&code $&vn"
        destroy all
      end
    end
  end
end
echo "integrator runs end"
.endc
.end
