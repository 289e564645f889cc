* laveff C-V sweep {{device}} {{temp}} C
{{models}}

* SOURCES
* Every device terminal is held by a source, so the gate source reaches only the
* gate group and the junction source only the junction group.
vg g 0 dc 0 ac 1
vd d 0 dc 0
vj j 0 dc 0 ac 1

* GATE GROUP
{{gate_instances}}

* JUNCTION GROUP
{{junction_instances}}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt={{numdgt}}

* TRAINING GATE GRID
foreach vds {{vds}}
  alter vd dc = $vds
  foreach vgs {{training_vgs}}
    alter vg dc = $vgs
    ac lin 1 {{frequency}} {{frequency}}
    let bias_vds = $vds
    let bias_vgs = $vgs
{{gate_capacitances}}
    wrdata gate_training.txt bias_vds bias_vgs {{gate_names}}
  end
end

* HELD-OUT GATE GRID
foreach vds {{vds}}
  alter vd dc = $vds
  foreach vgs {{held_out_vgs}}
    alter vg dc = $vgs
    ac lin 1 {{frequency}} {{frequency}}
    let bias_vds = $vds
    let bias_vgs = $vgs
{{gate_capacitances}}
    wrdata gate_held_out.txt bias_vds bias_vgs {{gate_names}}
  end
end

* TRAINING JUNCTION GRID
foreach vdb {{training_vdb}}
  alter vj dc = $vdb
  ac lin 1 {{frequency}} {{frequency}}
  let bias_vdb = $vdb
{{junction_capacitances}}
  wrdata junction_training.txt bias_vdb {{junction_names}}
end

* HELD-OUT JUNCTION GRID
foreach vdb {{held_out_vdb}}
  alter vj dc = $vdb
  ac lin 1 {{frequency}} {{frequency}}
  let bias_vdb = $vdb
{{junction_capacitances}}
  wrdata junction_held_out.txt bias_vdb {{junction_names}}
end

* options in effect, read back by the runner
option
echo numdgt = $numdgt
quit
.endc
.end
