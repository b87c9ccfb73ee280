# Before detailed routing (PRE_DETAIL_ROUTE_TCL), once every repair has placed its cells: the rows' gaps filled with
# decap cells, and fill cells where no decap fits (filler_placement fills every gap or stops). The decaps' Activ and
# Metal1 lift the block's global densities towards the kit's minimum of 35 % (AFil.g, M1.j); placed before routing
# they are routed around and stay clean (after routing, beside other cells, they break M1.b). The fill cells (no
# Activ) are taken out again: their gaps of one to three sites stay free for the antenna repair after detailed
# routing, whose diodes (sg13g2_antennanp, three sites) found no site when they stayed, and the flow's FILL_CELLS
# close them after routing.
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
set n_fill 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match {sg13g2_fill_*} [[$inst getMaster] getName]]} {
    odb::dbInst_destroy $inst
    incr n_fill
  }
}
puts "decap.tcl: $n_fill fill cells taken out, their gaps left for the antenna repair"
check_placement
