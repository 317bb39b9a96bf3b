* ----------------------------------------------------------------------------
* clocked.inc: phased run of the clocked benches, inside their .control
* ----------------------------------------------------------------------------
* A part that stops early quits, because a resume after an aborted run starts
* again from time 0.
stop when time > $&knee_start
run
if time[length(time) - 1] < knee_start
  quit 1
end
option reltol=1e-4 trtol=7
delete all

stop when time > $&knee_end
resume
if time[length(time) - 1] < knee_end
  quit 1
end
option gmin=1e-12
delete all

stop when time > $&clock_start
resume
if time[length(time) - 1] < clock_start
  quit 1
end
option trtol=$&clock_trtol
delete all

resume
if time[length(time) - 1] < run_end - 1p
  quit 1
end
