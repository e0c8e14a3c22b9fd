.subckt rf_column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14
+ rwa15 rwb0 rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d
+ db we web pcb_a pcb_b sae_a sae_b rdata_a rdata_b done_a done_b vpwr vgnd

* CELLS
xc0 wwl0 wbl wblb rwa0 rbla rblba rwb0 rblb rblbb vpwr vgnd rf_cell
xc1 wwl1 wbl wblb rwa1 rbla rblba rwb1 rblb rblbb vpwr vgnd rf_cell
xc2 wwl2 wbl wblb rwa2 rbla rblba rwb2 rblb rblbb vpwr vgnd rf_cell
xc3 wwl3 wbl wblb rwa3 rbla rblba rwb3 rblb rblbb vpwr vgnd rf_cell
xc4 wwl4 wbl wblb rwa4 rbla rblba rwb4 rblb rblbb vpwr vgnd rf_cell
xc5 wwl5 wbl wblb rwa5 rbla rblba rwb5 rblb rblbb vpwr vgnd rf_cell
xc6 wwl6 wbl wblb rwa6 rbla rblba rwb6 rblb rblbb vpwr vgnd rf_cell
xc7 wwl7 wbl wblb rwa7 rbla rblba rwb7 rblb rblbb vpwr vgnd rf_cell
xc8 wwl8 wbl wblb rwa8 rbla rblba rwb8 rblb rblbb vpwr vgnd rf_cell
xc9 wwl9 wbl wblb rwa9 rbla rblba rwb9 rblb rblbb vpwr vgnd rf_cell
xc10 wwl10 wbl wblb rwa10 rbla rblba rwb10 rblb rblbb vpwr vgnd rf_cell
xc11 wwl11 wbl wblb rwa11 rbla rblba rwb11 rblb rblbb vpwr vgnd rf_cell
xc12 wwl12 wbl wblb rwa12 rbla rblba rwb12 rblb rblbb vpwr vgnd rf_cell
xc13 wwl13 wbl wblb rwa13 rbla rblba rwb13 rblb rblbb vpwr vgnd rf_cell
xc14 wwl14 wbl wblb rwa14 rbla rblba rwb14 rblb rblbb vpwr vgnd rf_cell
xc15 wwl15 wbl wblb rwa15 rbla rblba rwb15 rblb rblbb vpwr vgnd rf_cell

* WRITE DRIVER
xwd d db we web wbl wblb vpwr vgnd rf_write_driver

* READ PORTS
xpca pcb_a rbla rblba vpwr rf_precharge
xsaa rbla rblba sae_a outpa outna vpwr vgnd rf_sense_amp
xola outpa outna rdata_a vpwr vgnd rf_out_latch
xpcb pcb_b rblb rblbb vpwr rf_precharge
xsab rblb rblbb sae_b outpb outnb vpwr vgnd rf_sense_amp
xolb outpb outnb rdata_b vpwr vgnd rf_out_latch

* DONE LINES
* Each stack holds its port's line low until the amplifier has resolved.
xdna outpa outna done_a vgnd rf_done_stack
xdnb outpb outnb done_b vgnd rf_done_stack

* BITLINE WIRE
* Read bitlines over 16 cells at 4.2 um, about 67 um of metal 2 at 0.11 fF/um.
* The drawn amplifier and precharge carry their own wiring.
cw_rbla rbla vgnd 7.4f
cw_rblba rblba vgnd 7.4f
cw_rblb rblb vgnd 7.4f
cw_rblbb rblbb vgnd 7.4f

* Write bitlines over the cells and the write driver
cw_wbl wbl vgnd 8f
cw_wblb wblb vgnd 8f
.ends
