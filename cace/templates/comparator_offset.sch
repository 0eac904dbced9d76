v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* comparator_offset.sch            offset bench under CACE conditions
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=setup only_toplevel=true value="* models, extracted netlist, bench devices and levels
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/build/extracted/comparator.spice
.include CACE\{root\}/benches/sky130/kit.sp"}
C {devices/code_shown.sym} 0 200 0 0 {name=bench only_toplevel=true value="tcleval(* offset bench, read from its own deck at netlisting, without the title line and .end
* xschem writes ? in place of a deck that it cannot read, which ngspice reports
* as a warning and offset_figures.py turns into an error.
[exec sed -e 1d -e /^.end\\$/d CACE\{root\}/benches/offset.sp]
)"}
C {devices/code_shown.sym} 0 400 0 0 {name=conditions only_toplevel=true value="* conditions of run CACE\{N\} in CACE\{simpath\}
* These follow the bench, because the last .param of a name wins.
.param vdd=CACE\{vdd\} hold=CACE\{hold\}
.temp CACE\{temperature\}

* run
.control
if $?num_threads = 0
  echo error: the spiceinit of the template was not used
  quit 1
end
* ngspice lowercases this line, so the measure file is named without a path
* and lands in the run folder.
set measoutfile=offset.meas
run

* CACE needs a result file from every run, so an empty one is written.
* The figures are read from the measure file by offset_figures.py.
echo > CACE\{filename\}_CACE\{N\}.data
quit 0
.endc"}
