# Model and its stretch rows

## Q error at C_int code 1 (stretch row `high_q_error_model_stretch`)

The model bench's Q sweep at 1 MHz and R_m 100 kOhm (run at commit 0ffab1c) reads Q within -2.5 to -3.3% wherever the C_int rule picks code 2, and -4.8 to -6.2% where it picks code 1 (Q 50, 70 and 500). Q 500 is inside the stretch row's range of 200 to 600, so the row is missed: 6.18, 6.18 and 6.63% at tt, ss_cold and ff_hot against 4%. The sign says that the ring-down decays faster than the resonator alone. The integrator's input impedance, which the model adds to R_m as Re(Z_VG), is largest at code 1, and it is the likely cause; the model has not been run with that term alone to show it. A fix to try first: let the rule prefer code 2 for Q above 200 when the ring-down still passes the 200 mV tap twice, which trades swing for damping.

## Noise at the comparator (stretch row `noise_at_comparator`)

The .noise estimate at CINT = 1 is 1.58, 1.64 and 1.83 mV rms at tt, ss_cold and ff_hot against the plan's 1 mV. The integrator's output noise from 10 kHz at code 1 is 1.39, 1.16 and 1.69 mV alone; it is the OTA's input noise times about 30 (C_VG/C_int at code 1), the same gain that sets the release level. The comparator's preamp adds 0.75, 1.16 and 0.70 mV, with its auto-zero loop closed, which overstates the bandwidth of the open preamp. The model carries the total as jitter at each crossing, and the f and Q rows are met with it.

## Model against transistors on the short case

The model's short-case period error is 434, 500 and 399 ppm at tt, ss_cold and ff_hot against 671, 690 and 715 ppm from the extracted core (run at 0ffab1c), so it is low by 190 to 316 ppm, inside the 400 ppm row. The model leaves out the comparator's switch charge into VMID, which the comparator's failure note names as one cause of the extracted short-case error; that is the likely cause of the gap, and it has not been traced.

## Q pin rule at the wrong supply and capacitance

The Q rule compared the ring-down one period after the release with 1.25 x 1.62 V / 9 = 225 mV, the tap at the lowest supply with 25% for C_int and the OTA. T200 is a fraction of VDDA, though, and sits 220.0 to 222.6 mV above VMID at 1.98 V (ff_hot, 20 samples), so the 25% was nearly all spent on the supply. A resonator at 1 MHz, Q 100 and 257 kOhm reaches 230 mV at nominal C_int and was given QEN, but at the kit's high MIM capacitance it reaches only 202 mV, below the tap, and N2 would stay under 2. The rule now divides the ideal ring-down by the high MIM factor and compares it with 222.6 mV plus 10% for the OTA, which needs 279 mV at nominal C_int.

We took the factor from the kit rather than from the 11.5% that was quoted. parameters_cap_high.spice raises both the area term (+11.5%) and the edge growth dw (0.15 to 0.245 um), so the 8.51 um unit goes from 150.0 to 170.9 fF, +14.0%. The extracted bank reads +13.4% (cint_bank, 0.1577 pF at tt against 0.1789 pF at ss_cold, code 1). The reference case still keeps QEN with 13.8% above the tap (288.7 mV nominal, 253.3 mV at high MIM). Two sequencer replay cases lose QEN under the new rule, f_div25 and q600 (243.8 and 231.9 mV at high MIM against 244.9 mV), so the case generator stops on them until those cases are moved or run with QEN low.
