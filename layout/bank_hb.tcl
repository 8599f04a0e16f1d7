# ==============================================================================
# bank_hb.tcl   high-band bank, drawn by draw_bank_hb
# ==============================================================================
# Sourced by core.tcl after bank.tcl, which holds the drawing of both banks.

# ------------------------------------------------------------------------------
# Leaf: bank_hb
# ------------------------------------------------------------------------------

proc draw_bank_hb {} {
    global here
    return [mim_bank bank_hb [file join $here .. netlist bank_hb.sp] RFIN_HB nand]
}
