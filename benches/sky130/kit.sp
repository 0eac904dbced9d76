* ----------------------------------------------------------------------
* kit.sp                           devices and levels of the SKY130 benches
* ----------------------------------------------------------------------

* nominal supply, replaced by each corner's
.param vdd=1.8

* levels
.param vref=0.6 vreset=1.4 vmin=0.4 vline=0.9 vfunc=0.9 vlow=0.2

* bias current
.param ibias=3u

* MiM units of C_IN
* Area and edge growth are read from the model, so that the expected charge
* shift follows the capacitor corner. They are functions because the model's
* values carry a random term, and a .param reading them would draw from the
* mismatch sequence of every bench. The model has no edge term.
.param units=4 unit=3
.param mim_edge=0
.func  mim_area() {sw_cap_mim_ca}
.func  mim_grow() {sw_cap_mim_dw*1e6}

* capacitance of y and out for the delay hand check
* The device parts of y are 2.7 fF of gate, 2.5 fF of junctions and 0.7 fF of
* overlap, and those of out 5.6 fF, 1.1 fF and 0.4 fF. The wiring parts are
* read from the extraction at tt.
.param c_y_devices=5.9f   c_y_wiring=7.3f
.param c_out_devices=7.1f c_out_wiring=10.7f

* comparator model and its comparison
* bias_trip is the comparator's trip shift for the bench's vbias step, and the
* model's parameters are read from the transistor-level comparator at tt.
.param bias_trip=5m
.param model_bias_ratio=0.511 model_delay=13.8n model_c_vin=60f

* bias generator
* A diode-connected PMOS of the current sources' size. The bench feeds it
* from its own sink.
.subckt bias_generator vbias vdd
xsource vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends bias_generator

* sample switch as the load of out and out_b
* Both sides of every device sit on vfunc, so the hold node is left out.
.subckt switch_load vfunc out out_b vdd vss
xmswnm  vfunc out   vfunc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmswnda vfunc out_b vfunc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmswndb vfunc out_b vfunc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmswpm  vfunc out_b vfunc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18
xmswpda vfunc out   vfunc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
xmswpdb vfunc out   vfunc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
.ends switch_load

* replica of M1, diode-connected
.subckt input_replica d vss
xinput d d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3
.ends input_replica
