* ==============================================================================
* krabalunfront.sp   front end top, leaves and wire loads
* ==============================================================================

.subckt krabalunfront RFIN CODE0 CODE1 OUTP OUTN VDD VSS gr=1

xbank   RFIN CODE0 CODE1 VDD VSS      bank
xlna_in RFIN X1 VDD VSS               lna_in  gr={gr}
xlna_inv X1 XP XN VDD VSS             lna_inv gr={gr}
xlna_out XP XN OUTP OUTN VDD VSS      lna_out gr={gr}

* estimated wire loads
cw_rfin RFIN VSS 30f                                                  $ bank to Cc, 150 um of met3
cw_x1   X1   VSS 15f
cw_xp   XP   VSS 10f                                                  $ XP and XN run equal lengths
cw_xn   XN   VSS 10f
cw_outp OUTP VSS 20f                                                  $ to the sampler pins
cw_outn OUTN VSS 20f

.ends krabalunfront
