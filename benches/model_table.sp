* Nitrel model: the output unit stacks' drain current against gate offset and drain voltage
* benches/model.py runs this deck once a corner, after model_blocks.sp, and reads
* table.dat: A's and B's unit drain current, the gate offset the inner sweep.  It writes
* two files for each run: table_bias.inc (the operating point that model_blocks.sp found)
* and table_sweep.inc (the sweep's ends, which follow the corner's supply).

* the corner's models and the leaf blocks, as sign-off gives them; the top level from the
* project's root (sourcepath, set in the run folder's .spiceinit)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/nitrel.sp

* the gate lines and the cascode gate at their operating point from blocks.sp (high range,
* the corner's supply): .param vba_op, vbb_op, vca_op
.include table_bias.inc
vba vba 0 {vba_op}
vbb vbb 0 {vbb_op}
vca vca 0 {vca_op}

* one CS finger under one cascode finger, as drawn, for each segment; the offset moves
* both gates from their lines, and B's drain current is read on its own
voff gua vba dc 0
eoff gub vbb gua vba 1
xua ma gua 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca dd vca ma 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xub mb gub 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb db vca mb 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdb dd db dc 0
vdrain dd 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
* the sweep: gate offset g0 to g1 in steps gs (-0.9 to 1.1 V by 20 mV), drain voltage d0
* to d1 in steps ds (vdd - 1.7 to vdd + 1.6 V by 50 mV, above 10 mV)
.include table_sweep.inc
dc voff $g0 $g1 $gs vdrain $d0 $d1 $ds
let ib = i(vdb)
let ia = -i(vdrain) - ib
wrdata table.dat ia ib
.endc
.end
