* ----------------------------------------------------------------------------
* linearity.inc: supply-ramp start and held codes of the linearity runs
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply ramp, start-up at code 1023, then each code held 250 ns
* ----------------------------------------------------------------------------
* An operating point of this circuit fails in some mismatch samples (Design
* failures, entry 17), so the transient starts with uic from a 10 ns supply
* ramp and solves none. It has no node shunt, which stops the start-up at Q1
* with a time step too small.
.include $ROOT/build/stimulus/linearity.cir

* ----------------------------------------------------------------------------
* Run: start-up, then the held codes
* ----------------------------------------------------------------------------
* The run starts with the trim start's reltol and gmin, on KLU, with trtol
* raised to 50 (200 stopped a sample at slow during the ramp). While the
* reference turns on (linearity_knee_start to linearity_knee_end), reltol is
* 1e-4 and trtol the default 7: with reltol 1e-3 there, 8 of 30 samples at
* slow stopped at Q1 with a time step too small 0.26 us into the run, and
* with trtol 50 there 2 of the same 8 still stopped. The window opens at
* 20 ns, because at trim_r12 = 0 the open 300 um bypass switches move the
* knee as early as 57 ns in some samples, and closes at 2 us, because slow
* sample 26 of the extracted core stopped at Q1 1.69 us into the run with
* reltol 1e-3. Past the knee the reference only
* settles and the codes only have to settle, so trtol is 200, except in the
* last 70 ns of each hold, where reltol 1e-4 and trtol 7 return. With
* reltol 1e-3 there, Newton leaves the output of the extracted core about
* 0.06 mV loose and the post saw the held codes move by 0.12 LSB (Design
* failures, entry 22). An option set after run reaches the resumed
* transient. The run quits if a part stopped early, because a resume after
* an aborted run starts again from time 0.
.control
set num_threads=1
option klu reltol=1e-3 gmin=1e-10 trtol=50
save v(outp) v(outn)

stop when time > $&linearity_knee_start
run
let reached = time[length(time) - 1]
if reached < linearity_knee_start
  quit 1
end
option reltol=1e-4 trtol=7
delete all

stop when time > $&linearity_knee_end
resume
let reached = time[length(time) - 1]
if reached < linearity_knee_end
  quit 1
end
delete all

let hold = 0
while hold < linearity_holds
  let read_start = linearity_start + (hold + 1) * linearity_hold - 70n
  let read_end = linearity_start + (hold + 1) * linearity_hold
  option reltol=1e-3 trtol=200
  stop when time > $&read_start
  resume
  delete all
  if time[length(time) - 1] < read_start
    quit 1
  end
  option reltol=1e-4 trtol=7
  if hold < linearity_holds - 1
    stop when time > $&read_end
    resume
    delete all
  else
    resume
  end
  if time[length(time) - 1] < read_end - 1p
    quit 1
  end
  let hold = hold + 1
end
wrdata linearity.txt v(outp) v(outn)
.endc
