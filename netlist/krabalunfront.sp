* ==============================================================================
* krabalunfront.sp   front end top, places the four leaves
* ==============================================================================

.subckt krabalunfront RFIN CODE0 CODE1 TRIM OUTP OUTN VDD VSS gr=1

xbank   RFIN CODE0 CODE1 TRIM VDD VSS bank
xlna_in RFIN X1 VDD VSS               lna_in  gr={gr}
xlna_inv X1 XP XN VDD VSS             lna_inv gr={gr}
xlna_out XP XN OUTP OUTN VDD VSS      lna_out gr={gr}

.ends krabalunfront
