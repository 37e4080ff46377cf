OTA integrator loop gain, Tian's method, every C_int code in sensor and test mode

.param cb0=1 cb1=0 cb2=0 tmode=0

* The rest of the loop comes with the deck where a configuration lists the OTA alone.
* signoff drops these copies for every block that the configuration lists.
.include cells/daerc_helper.spice
.include cells/daerc_cint.spice
.include cells/daerc_frontend.spice

* supplies and bias
Vdd vdda 0 {vdd}
Ib vdda ib 2.5u

* VMID as the thresholds block drives it, 22 kOhm Thevenin with 40 pF
XRM1 vdda vmid 0 sky130_fd_pr__res_high_po_0p35 l=47
XRM2 vmid 0 0 sky130_fd_pr__res_high_po_0p35 l=47
XCM 0 vmid sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* amplifier, helper held off
XOTA vdda 0 ib vmid inn vout xm daerc_ota
XHLP vdda 0 ibh 0 vdda vout vmid xm daerc_helper
Ibh vdda ibh 10u

* Tian probe between VG and the inverting input
Vprb inn vg dc 0 ac 0
Iprb 0 vg dc 0 ac 0

* C_int bank
XCINT vdda 0 vg vout vmid c0 c1 c2 daerc_cint
Vc0 c0 0 {vdd*cb0}
Vc1 c1 0 {vdd*cb1}
Vc2 c2 0 {vdd*cb2}

* The integrator has no DC feedback. Rdc closes it at DC only, so the OTA keeps
* its real operating point; its corner with the smallest C_int is 1 kHz.
Rdc vout vg 1g

* front end integrating: clamp open, RES_P held, C_rep and TEST by TMODE
XFE vdda 0 exc resp vg vmid test 0 0 tm daerc_frontend
Vtm tm 0 {vdd*tmode}
Vexc exc_src 0 0
Rexc exc_src exc 1k
Vtest vtest 0 {vdd/2}
Rtest vtest test 50

* resonator, removed in test mode
Cp vg resp {3.2p*(1-tmode)+1e-18}
Rm vg rm1 100k
Lm rm1 rm2 1.59
Cm rm2 resp {15.9f*(1-tmode)+1e-21}

* The comparator as it loads VOUT through releases and counts: PHIAZ and PHIAZ2 low, so its
* storage node A floats on C_AZ and VOUT sees C_AZ in series with the preamp gate. It is
* biased as in the core, 2.5 uA into its IB diode, and its threshold is the 0 mV tap (VMID).
* With both switches open, leakage sets A about 120 mV below VTH in the operating point, so the
* preamp output sits at the rail; with VTH moved onto A's level (preamp balanced) the worst case
* at ff_hot read 47.9 deg against 47.1, so the rail state is the thinner of the two.
.include cells/daerc_comparator.spice
XCMP vdda 0 ibc vdda vout vmid vmid 0 0 comp daerc_comparator
Ibc vdda ibc 2.5u
Ccomp comp 0 5f

.control
set num_threads=1
save vg inn vout vmid vprb#branch
let pm_min = 1000
let ugf_min = 1e15
let ugf_max = 0
let a1m_min = 1e15
let runs = 0

foreach tm 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let code = $b0 + 2*$b1 + 4*$b2
        if code > 0
          alterparam tmode = $tm
          alterparam cb0 = $b0
          alterparam cb1 = $b1
          alterparam cb2 = $b2
          reset

          * voltage injection
          alter @vprb[acmag] = 1
          alter @iprb[acmag] = 0
          ac dec 40 1k 3g
          let tv = -v(vg)/v(inn)
          let aol = mag(v(vout)/(v(vmid)-v(inn)))
          set vplot = $curplot

          * current injection
          alter @vprb[acmag] = 0
          alter @iprb[acmag] = 1
          ac dec 40 1k 3g
          set iplot = $curplot
          let ir = -i(vprb)
          let ti = (1 - ir)/ir
          let tvv = {$vplot}.tv
          let tl = (tvv*ti - 1)/(2 + tvv + ti)
          let tmag = mag(tl)
          let tph = 180/pi*cph(tl)
          let aolc = {$vplot}.aol
          let fc = -1
          let phc = -1000
          let a1m = -1
          let ph0 = 0
          meas ac fc when tmag=1 fall=1
          meas ac phc find tph at=fc
          meas ac a1m find aolc at=1e6
          meas ac ph0 find tph at=1e4

          * a failed measure keeps the sentinel set above
          setplot const
          let fcx = {$iplot}.fc
          let phx = {$iplot}.phc
          let a1x = {$iplot}.a1m
          if fcx < 0
            echo "ota_loop: no crossover at code $&code mode $tm"
            quit 1
          end
          if phx < -999
            echo "ota_loop: no phase at code $&code mode $tm"
            quit 1
          end
          if a1x < 0
            echo "ota_loop: no 1 MHz gain at code $&code mode $tm"
            quit 1
          end

          * phase taken modulo 360 into (-360, 0]
          let ph0x = {$iplot}.ph0
          let phx = phx - 360*floor(phx/360)
          if phx > 0
            let phx = phx - 360
          end
          let pm = 180 + phx
          echo "case mode $tm code $&code fc_hz $&fcx pm $&pm a1m $&a1x ph10k $&ph0x"
          if pm < pm_min
            let pm_min = pm
          end
          if fcx < ugf_min
            let ugf_min = fcx
          end
          if fcx > ugf_max
            let ugf_max = fcx
          end
          if a1x < a1m_min
            let a1m_min = a1x
          end
          let runs = runs + 1
          destroy $vplot
          destroy $iplot
        end
      end
    end
  end
end

if runs < 14
  echo "ota_loop: only $&runs of 14 cases measured"
  quit 1
end
let ugf_mhz = ugf_min/1e6
let ugf_max_mhz = ugf_max/1e6
let gain_1mhz_db = 20*log10(a1m_min)
echo "pm_deg = $&pm_min"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "gain_1mhz_db = $&gain_1mhz_db"
.endc
.end
