# Before detailed routing (PRE_DETAIL_ROUTE_TCL), once every repair has placed its cells: the rows' gaps filled with
# decap cells, then fill cells where no decap fits. The decaps' Activ and Metal1 lift the block's global densities
# towards the kit's minimum of 35 % (AFil.g, M1.j); placed before routing they are routed around and stay clean (after
# routing, beside other cells, they break M1.b).
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement
