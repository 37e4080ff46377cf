# Front-end design failures

## Integrator drift from junctions on the virtual ground
With the resonator at rest and the integrator released, VOUT drifted by 127 uV/us at ff_hot and code 1 (drift bench, schematic), falling as 1/C_int with the code. That is a constant 19 pA drawn out of VG. Auto-zero stores the level at the end of the prime's settle while each count starts at its own release, so at the reference case's 256 us of settle the stored threshold sat 14 to 28 mV from the counted centre.
The current came from n+ junctions on VG and on rep_bot, which the park switch ties to VG. The 40 um C_rep ground switch alone gave 13 pA. Every junction on VG now faces a node that sits at VMID, the replica of the virtual ground. The clamp nfet and the C_rep switch nfets are in isolated p-wells (deep n-well on VDDA), the clamp's well on VMID and the C_rep well on rep_mid, which is VMID outside test mode and VSSA in it. The clamp pfet's n-well is on VMID. The park switch lost its pfet half, whose n-well on VDDA would have leaked the other way. The drift is now 2.2, 0.98 and 0.79 uV/us at ff_hot, tt and ss_cold (code 1, drift bench, schematic).

## Deep n-well diode given in square micrometres
The first try gave the p-well to deep n-well diodes area=180 and perim=100. The kit's diode model takes them in m2 and m, so ngspice built a diode of 180 m2 that pulled VMID down to 0.52 V. They are now 180e-12 and 100e-6.
