* ==============================================================================
* krabalunfront.sp   front end top, places the leaves of both bands
* ==============================================================================

.subckt krabalunfront RFIN RFIN_HB CODE0 CODE1 TRIM BAND OUTP OUTN VDD VSS gr=1

xbank    RFIN CODE0 CODE1 TRIM BAND VDD VSS        bank
xbank_hb RFIN_HB CODE0 CODE1 TRIM BAND VDD VSS     bank_hb
xlna_in  RFIN X1 BAND VDD VSS                      lna_in  gr={gr}
xgm_hb   RFIN_HB X1 BAND VDD VSS                   gm_hb
xlna_inv X1 XP XN BAND VDD VSS                     lna_inv gr={gr}
xlna_out XP XN OUTP OUTN VDD VSS                   lna_out gr={gr}

.ends krabalunfront
