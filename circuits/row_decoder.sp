* row_decoder: two predecoders and sixteen row slices
.subckt row_decoder a0 a1 a2 a3 rwl_en wwl_en float_en hold
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ flt0 flt1 flt2 flt3 flt4 flt5 flt6 flt7 flt8 flt9 flt10 flt11 flt12 flt13 flt14 flt15
+ vddp vss

* predecoders
xpl a0 a1 pl0 pl1 pl2 pl3 vddp vss rowdec_predecode
xph a2 a3 ph0 ph1 ph2 ph3 vddp vss rowdec_predecode

* rows
xr0 pl0 ph0 rwl_en wwl_en float_en hold rwl0 wwl0 flt0 vddp vss rowdec_row
xr1 pl1 ph0 rwl_en wwl_en float_en hold rwl1 wwl1 flt1 vddp vss rowdec_row
xr2 pl2 ph0 rwl_en wwl_en float_en hold rwl2 wwl2 flt2 vddp vss rowdec_row
xr3 pl3 ph0 rwl_en wwl_en float_en hold rwl3 wwl3 flt3 vddp vss rowdec_row
xr4 pl0 ph1 rwl_en wwl_en float_en hold rwl4 wwl4 flt4 vddp vss rowdec_row
xr5 pl1 ph1 rwl_en wwl_en float_en hold rwl5 wwl5 flt5 vddp vss rowdec_row
xr6 pl2 ph1 rwl_en wwl_en float_en hold rwl6 wwl6 flt6 vddp vss rowdec_row
xr7 pl3 ph1 rwl_en wwl_en float_en hold rwl7 wwl7 flt7 vddp vss rowdec_row
xr8 pl0 ph2 rwl_en wwl_en float_en hold rwl8 wwl8 flt8 vddp vss rowdec_row
xr9 pl1 ph2 rwl_en wwl_en float_en hold rwl9 wwl9 flt9 vddp vss rowdec_row
xr10 pl2 ph2 rwl_en wwl_en float_en hold rwl10 wwl10 flt10 vddp vss rowdec_row
xr11 pl3 ph2 rwl_en wwl_en float_en hold rwl11 wwl11 flt11 vddp vss rowdec_row
xr12 pl0 ph3 rwl_en wwl_en float_en hold rwl12 wwl12 flt12 vddp vss rowdec_row
xr13 pl1 ph3 rwl_en wwl_en float_en hold rwl13 wwl13 flt13 vddp vss rowdec_row
xr14 pl2 ph3 rwl_en wwl_en float_en hold rwl14 wwl14 flt14 vddp vss rowdec_row
xr15 pl3 ph3 rwl_en wwl_en float_en hold rwl15 wwl15 flt15 vddp vss rowdec_row
.ends row_decoder
