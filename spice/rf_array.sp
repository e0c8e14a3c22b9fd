.include rf_column.sp

.subckt rf_array wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15
+ rwb0 rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d0 d1 d2
+ d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11
+ db12 db13 db14 db15 we web pcb_a pcb_b sae_a0 sae_a1 sae_a2 sae_a3 sae_a4 sae_a5 sae_a6 sae_a7
+ sae_a8 sae_a9 sae_a10 sae_a11 sae_a12 sae_a13 sae_a14 sae_a15 sae_b0 sae_b1 sae_b2 sae_b3
+ sae_b4 sae_b5 sae_b6 sae_b7 sae_b8 sae_b9 sae_b10 sae_b11 sae_b12 sae_b13 sae_b14 sae_b15
+ rdata_a0 rdata_a1 rdata_a2 rdata_a3 rdata_a4 rdata_a5 rdata_a6 rdata_a7 rdata_a8 rdata_a9
+ rdata_a10 rdata_a11 rdata_a12 rdata_a13 rdata_a14 rdata_a15 rdata_b0 rdata_b1 rdata_b2
+ rdata_b3 rdata_b4 rdata_b5 rdata_b6 rdata_b7 rdata_b8 rdata_b9 rdata_b10 rdata_b11 rdata_b12
+ rdata_b13 rdata_b14 rdata_b15 done_a done_b vpwr vgnd

* COLUMNS
xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d0 db0 we web
+ pcb_a pcb_b sae_a0 sae_b0 rdata_a0 rdata_b0 done_a done_b vpwr vgnd rf_column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d1 db1 we web
+ pcb_a pcb_b sae_a1 sae_b1 rdata_a1 rdata_b1 done_a done_b vpwr vgnd rf_column
xcol2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d2 db2 we web
+ pcb_a pcb_b sae_a2 sae_b2 rdata_a2 rdata_b2 done_a done_b vpwr vgnd rf_column
xcol3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d3 db3 we web
+ pcb_a pcb_b sae_a3 sae_b3 rdata_a3 rdata_b3 done_a done_b vpwr vgnd rf_column
xcol4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d4 db4 we web
+ pcb_a pcb_b sae_a4 sae_b4 rdata_a4 rdata_b4 done_a done_b vpwr vgnd rf_column
xcol5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d5 db5 we web
+ pcb_a pcb_b sae_a5 sae_b5 rdata_a5 rdata_b5 done_a done_b vpwr vgnd rf_column
xcol6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d6 db6 we web
+ pcb_a pcb_b sae_a6 sae_b6 rdata_a6 rdata_b6 done_a done_b vpwr vgnd rf_column
xcol7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d7 db7 we web
+ pcb_a pcb_b sae_a7 sae_b7 rdata_a7 rdata_b7 done_a done_b vpwr vgnd rf_column
xcol8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d8 db8 we web
+ pcb_a pcb_b sae_a8 sae_b8 rdata_a8 rdata_b8 done_a done_b vpwr vgnd rf_column
xcol9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwa0
+ rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0 rwb1
+ rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d9 db9 we web
+ pcb_a pcb_b sae_a9 sae_b9 rdata_a9 rdata_b9 done_a done_b vpwr vgnd rf_column
xcol10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0
+ rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d10 db10 we
+ web pcb_a pcb_b sae_a10 sae_b10 rdata_a10 rdata_b10 done_a done_b vpwr vgnd rf_column
xcol11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0
+ rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d11 db11 we
+ web pcb_a pcb_b sae_a11 sae_b11 rdata_a11 rdata_b11 done_a done_b vpwr vgnd rf_column
xcol12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0
+ rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d12 db12 we
+ web pcb_a pcb_b sae_a12 sae_b12 rdata_a12 rdata_b12 done_a done_b vpwr vgnd rf_column
xcol13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0
+ rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d13 db13 we
+ web pcb_a pcb_b sae_a13 sae_b13 rdata_a13 rdata_b13 done_a done_b vpwr vgnd rf_column
xcol14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0
+ rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d14 db14 we
+ web pcb_a pcb_b sae_a14 sae_b14 rdata_a14 rdata_b14 done_a done_b vpwr vgnd rf_column
xcol15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwa0 rwa1 rwa2 rwa3 rwa4 rwa5 rwa6 rwa7 rwa8 rwa9 rwa10 rwa11 rwa12 rwa13 rwa14 rwa15 rwb0
+ rwb1 rwb2 rwb3 rwb4 rwb5 rwb6 rwb7 rwb8 rwb9 rwb10 rwb11 rwb12 rwb13 rwb14 rwb15 d15 db15 we
+ web pcb_a pcb_b sae_a15 sae_b15 rdata_a15 rdata_b15 done_a done_b vpwr vgnd rf_column

* WORDLINE WIRE
* 16 cells at 5.6 um, about 90 um of metal 1 or 3 at 0.13 fF/um
cw_wwl0 wwl0 vgnd 12f
cw_rwa0 rwa0 vgnd 12f
cw_rwb0 rwb0 vgnd 12f
cw_wwl1 wwl1 vgnd 12f
cw_rwa1 rwa1 vgnd 12f
cw_rwb1 rwb1 vgnd 12f
cw_wwl2 wwl2 vgnd 12f
cw_rwa2 rwa2 vgnd 12f
cw_rwb2 rwb2 vgnd 12f
cw_wwl3 wwl3 vgnd 12f
cw_rwa3 rwa3 vgnd 12f
cw_rwb3 rwb3 vgnd 12f
cw_wwl4 wwl4 vgnd 12f
cw_rwa4 rwa4 vgnd 12f
cw_rwb4 rwb4 vgnd 12f
cw_wwl5 wwl5 vgnd 12f
cw_rwa5 rwa5 vgnd 12f
cw_rwb5 rwb5 vgnd 12f
cw_wwl6 wwl6 vgnd 12f
cw_rwa6 rwa6 vgnd 12f
cw_rwb6 rwb6 vgnd 12f
cw_wwl7 wwl7 vgnd 12f
cw_rwa7 rwa7 vgnd 12f
cw_rwb7 rwb7 vgnd 12f
cw_wwl8 wwl8 vgnd 12f
cw_rwa8 rwa8 vgnd 12f
cw_rwb8 rwb8 vgnd 12f
cw_wwl9 wwl9 vgnd 12f
cw_rwa9 rwa9 vgnd 12f
cw_rwb9 rwb9 vgnd 12f
cw_wwl10 wwl10 vgnd 12f
cw_rwa10 rwa10 vgnd 12f
cw_rwb10 rwb10 vgnd 12f
cw_wwl11 wwl11 vgnd 12f
cw_rwa11 rwa11 vgnd 12f
cw_rwb11 rwb11 vgnd 12f
cw_wwl12 wwl12 vgnd 12f
cw_rwa12 rwa12 vgnd 12f
cw_rwb12 rwb12 vgnd 12f
cw_wwl13 wwl13 vgnd 12f
cw_rwa13 rwa13 vgnd 12f
cw_rwb13 rwb13 vgnd 12f
cw_wwl14 wwl14 vgnd 12f
cw_rwa14 rwa14 vgnd 12f
cw_rwb14 rwb14 vgnd 12f
cw_wwl15 wwl15 vgnd 12f
cw_rwa15 rwa15 vgnd 12f
cw_rwb15 rwb15 vgnd 12f

* DONE LINE WIRE
* Across the 16 columns to the flag cells, about 90 um of metal 1 at 0.1 fF/um.
cw_done_a done_a vgnd 9f
cw_done_b done_b vgnd 9f
.ends
