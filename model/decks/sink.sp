treslide model: sink current and drain charge over gate and drain
* ==============================================================================
* sink.sp   sink current and charge on a grid of gate and drain levels
* ==============================================================================
.include @HEADER@

* ------------------------------------------------------------------------------
* sinks sized as the column's, one pair a drain level
* ------------------------------------------------------------------------------
* Each pair holds its drain at one level. The first sink takes the ac on its
* drain, which gives the drain's own capacitance, the second on its gate,
* which gives the charge that a falling ramp draws out through the drain.
Vgate     gate      0         dc 0
Vgateac   gateac    0         dc 0 ac 1
@SINK_GRID@

* ------------------------------------------------------------------------------
* run: one operating point and one ac point a gate level
* ------------------------------------------------------------------------------
.control
set num_threads=1
let level = 0
while level < @GATE_TOP@
  alter vgate dc = $&level
  alter vgateac dc = $&level
  op
@SINK_GRID_OP@
  ac lin 1 @FREQUENCY@ @FREQUENCY@
@SINK_GRID_AC@
  destroy all
  let level = level + @GATE_STEP@
end
rusage all
.endc
.end
