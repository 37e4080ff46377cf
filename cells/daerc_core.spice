* daerc_core: every analog block of the readout
.subckt daerc_core VDDA VSSA IBIAS AON HOLD EXC RES_P RES_N TEST PHI1 PHI1D PHI2 PHIAZ PHIAZ2
+ TAP0 TAP1 TMODE CINT0 CINT1 CINT2 COMP VOUT VMID
XBIAS VDDA VSSA IBIAS AON ib_ota ib_hlp ib_cmp ib_thr daerc_bias
XTHR VDDA VSSA ib_thr AON HOLD TAP0 TAP1 VMID vth daerc_thresholds
XFE VDDA VSSA EXC RES_P RES_N VMID TEST PHI1 PHI1D TMODE daerc_frontend
XINT VDDA VSSA ib_ota ib_hlp RES_N VOUT VMID PHI1D PHI2 CINT0 CINT1 CINT2 daerc_integrator
XCMP VDDA VSSA ib_cmp AON VOUT vth VMID PHIAZ PHIAZ2 COMP daerc_comparator
.ends daerc_core
