* stepped_codes -- one free-running run whose frequency steps three times
* ==============================================================================
* stepped_codes.sp -- four known frequencies, 3 ns then 2.5 ns steps
* ==============================================================================
.param f1 = 24.60e9  f2 = 23.90e9  f3 = 22.55e9  f4 = 23.20e9

* Each step's tone restarts at the step's start, so a crossing near a step
* edge is unreliable and the windows keep away from the edges.
bp  loadp  0  v = 0.2 * sin(2 * pi * (time < 3n ? f1 * time : time < 5.5n ? f2 * (time - 3n) : time < 8n ? f3 * (time - 5.5n) : f4 * (time - 8n)))
bn  loadn  0  v = -0.15 * sin(2 * pi * (time < 3n ? f1 * time : time < 5.5n ? f2 * (time - 3n) : time < 8n ? f3 * (time - 5.5n) : f4 * (time - 8n)))

.control
tran 0.5p 10.5n 0 0.5p
write stepped_codes.raw v(loadp) v(loadn)
.endc
.end
