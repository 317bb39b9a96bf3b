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
* Run: start-up, settling, then the held codes
* ----------------------------------------------------------------------------
* The run starts with the trim start's reltol and gmin, on KLU, with trtol
* raised to 50 (200 stopped a sample at slow during the ramp). While the
* reference turns on (linearity_knee_start to linearity_knee_end), reltol is
* 1e-4 and trtol the default 7, with the step at most 25 ns (below). The
* window holds the enable and the release of the start-up injector; with
* trtol 35 and no step limit there, slow samples 3 and 17 stopped at Q1 on
* the step across the release, from an accepted point where no node was
* moving fast, and with the step limit alone slow sample 11 did (Design
* failures, entry 43). With reltol 1e-3 there, 8 of 30 samples at slow
* stopped at Q1 with a time step too small 0.26 us into the run. With trtol
* 200 slow sample 1 stopped at 0.28 us, and with trtol 70 the trim-end run
* at trim_r0 = 8, trim_r12 = 31 (sample 2) stopped at 58 ns. The window
* opens at 20 ns, because at trim_r12 = 0 the open 300 um bypass switches
* move the knee as early as 57 ns in some samples.
*
* From the knee on, reltol stays at 1e-4, so Newton stays tight, while
* trtol 2000 gives about the step control of reltol 1e-3 with trtol 200.
* Slow sample 26 had stopped at Q1 1.69 us into the run with reltol 1e-3
* (entry 26).
*
* The .tran line has no maximum step, so ngspice limits the step to its
* print step of 25 ns unless the variable nostepsizelimit is set, and it
* reads that variable again at every resume. The start runs with it set,
* except over the knee window, and it is cleared again 0.5 us before the
* first code. Over the holds trtol is 20000, so the code edges
* (breakpoints) and the 25 ns limit set the step. With steps that grew to
* about 100 ns, Newton-tight runs still moved the held codes by 0.12 LSB
* over the post's read window, because a ringing tail of the output decayed
* too slowly in the integration.
*
* An option set after run reaches the resumed transient. A part that stops
* early quits, because a resume after an aborted run starts again from
* time 0.
.control
set num_threads=1
set nostepsizelimit
option klu reltol=1e-3 gmin=1e-10 trtol=50
save v(outp) v(outn)

stop when time > $&linearity_knee_start
run
if time[length(time) - 1] < linearity_knee_start
  quit 1
end
option reltol=1e-4 trtol=7
unset nostepsizelimit
delete all

stop when time > $&linearity_knee_end
resume
if time[length(time) - 1] < linearity_knee_end
  quit 1
end
option trtol=2000
set nostepsizelimit
delete all

stop when time > $&linearity_paced
resume
if time[length(time) - 1] < linearity_paced
  quit 1
end
unset nostepsizelimit
option trtol=20000
delete all

resume
if time[length(time) - 1] < linearity_end - 1p
  quit 1
end
wrdata linearity.txt v(outp) v(outn)
.endc
