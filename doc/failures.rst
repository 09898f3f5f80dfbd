.. ==============================================================================
.. failures.rst -- design failures met and their fixes
.. ==============================================================================

Design failures
===============

Each note gives what failed, its cause and the fix. Runs named here were made
with ``signoff sim`` at the corner given, on schematic transistors.

1. Oscillator
-------------

1.1 Swing ran away to saturation
   A cross-coupled pair with grounded emitters and a stiff replica bias swung
   0.6 V peak per side and drew 15 mA in a first whole-core run at typical. At
   a fixed base bias the large-signal transconductance of a bipolar pair rises
   with amplitude, so nothing bounds the swing until the pair saturates. The
   emitters were joined on a small rppd with a cmim bypass, which bounds the DC
   current, so the swing now scales with that current.

1.2 Envelope oscillation at 1 GHz
   With a 5 kohm base rppd and a 2 pF bypass on the joined emitters the
   amplitude itself oscillated at about 1 GHz between 0.3 and 0.5 V per side,
   which looked like a second runaway. The bias network and the bypass formed
   a slow loop. The base rppd is now 1 kohm and the emitter resistor has no
   bypass, since the differential signal sees the joined emitters as ground
   anyway. The envelope then drifts by less than 0.06 %.

1.3 Oscillator bias node over its headroom
   With 176 ohm under the pair at 170 uA a unit, VBOSC reached 1.004 V at slow,
   -40 C and 1.14 V, over the 0.99 V that the mirrors allow. The emitter
   resistor is now 150 ohm.

1.4 Trim capacitance of low Q
   The switched legs first had a Q of 14 with the switch off, because 10 kohm
   bias resistors loaded the junction nodes, and 10 to 31 with it on, because
   the switches were 10 to 20 um wide for 20 to 40 fF. The bias resistors are
   now 40 kohm and the switches about 2.5 um wide per fF, for a Q of 52 or
   more at typical.

1.5 Trim steps that missed the slow corner
   With 4.5 % steps the slow corner at -40 C landed 2.2 % from 24.0 GHz. This
   tank moves by -3.3 % and +4.7 % over the corners, less than the plan
   assumed, so 2.7 % steps put every corner within 1 % of 24.0 GHz.

1.6 Class A buffer over its headroom
   Biasing the buffer at 1.75 mA a unit at rest would put VBBUF near 0.98 V at
   slow and -40 C before any emitter drop. The buffer now rests at 0.8 mA a
   unit and the drive lifts it to about 1.25 mA a unit (class AB).

1.7 Buffer near saturation
   The second harmonic on the buffer collector forward-biased its
   base-collector junction by 0.50 V at slow and -40 C. A 50 fF shunt on each
   collector brings it to 0.46 V.

1.8 Late start at slow and 85 C
   With the oscillator replica at 160 uA the core started from its noise only
   about 22 ns after a 10 ns supply ramp at slow, 1.14 V and 85 C, and swung
   98.6 mV per side 30 ns after the ramp, under the 100 mV limit. The replica
   now carries 200 uA, which gives 152 mV there and 194 mV at -40 C.

1.9 Start-up noise source sized from a guess
   The seeded current across the tank was sized from 4kT/R of an estimated
   600 ohm tank loss, 5.3 pA/sqrt(Hz). A .noise run of the core at rest
   (bench tank_noise, slow, 1.14 V, 85 C, schematic) gives 13.5 pA/sqrt(Hz)
   across the tank, most of it from the oscillator pair itself, so the source
   is now 3.02 uA rms over the 50 GHz band of a 10 ps step. The startup row
   moved from 155 to 154 mV at 85 C, because the start is timed by the bias
   settling after the ramp rather than by the noise.

1.10 No noise analysis under KLU
   ngspice 45 stops .noise with "not (yet) supported with option KLU" and
   leaves no noise plot. The tank noise bench sets the sparse solver and
   prints no figure when the plot is missing.

2. Injection and transformer
----------------------------

2.1 Transformer wound the wrong way
   With both dots of the transformer on the hot ends, its 16 GHz mode carried
   v(B) = +v(A). The push-push second harmonic then opposed the one node B
   makes itself, and the third-harmonic injection current with enhancement on
   fell to 0.4 times its value with enhancement off. The dot of L_S is now at
   ground, so the mode carries v(B) = -v(A).

2.2 Injection current read high
   A tank stand-in with a 3f swing on the collectors added the current of the
   collector-base capacitance (about 0.3 mA) to the injection current, and the
   on/off ratio read 1.6 where it was 1.97. The current is now read with the
   collectors held at their DC level, and the swing is applied in separate
   stress runs.

2.3 Push-push current moved with temperature
   Without degeneration the push-push pair drew 0.43 to 1.92 mA over the
   corners, node B reached 0.134 V when cold and the ratio fell when hot. A
   30 ohm emitter rppd per side with a matching replica holds it.

2.4 Injection rest current against the ratio
   Raising the injection replica to 30 uA for more swing cut the ratio at the
   fast corner to 1.596. The replica was set back to 25 uA.

2.5 Transformer peak spread
   Cmim and HBT capacitance move the 16 GHz peak by -4.7 % and +5.3 % over the
   corners, almost the whole 5 % window. The network is centred, and the
   emitter conductance loading node B, higher when cold, takes up the rest.
   Any change of capacitance on A or B needs C_A and C_B retuned.

2.6 Enhancement too weak at full drive
   With 300 fF input coupling the injection pair's own third harmonic was so
   strong that the whole core locked over 18.5 % with enhancement off and
   beyond the 24 % bracket of the search with it on, a ratio of 0.78 or more
   against the limit of 2/3. With 100 fF the ratio fell to 0.53 (lockrange at
   typical, oscillator replica at 160 uA), because the pair's own third
   harmonic falls faster with drive than the share mixed from node B.

2.7 Locked tank swing broke the stress limit
   With 100 fF coupling the locked tank swung 0.39 V per side, twice the plan's
   0.2 V, because the enhanced injection current alone drove the tank that far.
   Q3 then reached 1.507 V at typical, 1.26 V and -40 C, at the moment the
   input turned on. The input coupling is now 25 fF, the injection replica
   10 uA and the push-push replica 4 uA, which halves the enhanced injection
   current and cuts the off-state current to a third. The tank feed is now
   100 ohm, so the tank sits lower. Whole-core runs at 23.7 and 24.3 GHz with
   enhancement on then gave 1.435 V at typical, 1.26 V and -40 C, 1.42 V at
   fast and 1.32 V at slow, and a scratch lock search at typical gave 10.1 %
   with enhancement on and 1.9 % with it off.

3. Bias
-------

3.1 Start-up released too early
   The first start-up circuit sensed the base line of the delta-Vbe pair with
   an NMOS gate and stopped at about 0.5 V, while the reference still ran at
   nanoamperes and charged the 12 pF gate line far too slowly. It now senses
   the mirrored current against a 1 uA sink and kicks until the reference
   reaches about a fifth of its nominal current.

3.2 No dead state without the start-up device
   With the start-up device removed, the reference still started during a
   10 ms ramp at slow and 85 C, because leakage and displacement currents were
   enough for a loop with a gain of 8 at low current. The start-up was then
   not what started it. A 1 uA bleed on the base line now holds the
   zero-current state until the kick acts, and the block stays dead without
   it at slow -40 C, slow 85 C, typical 85 C and fast.

3.3 Simulator stop in the dead state
   A dead-state run at slow and -40 C stopped at 9.7 ms with 'timestep too
   small', after the self-heating network of a replica at zero current
   returned NaN. With the bleed of 3.2 the run completes.

3.4 Supply step moved the reference by 45 %
   A 100 ps supply step lifted the base line through the drain junction of
   the mirror leg above it. A 1 pF cmim from that line to ground holds it,
   and the step now moves the reference by 3.6 % to 8.9 %.

3.5 Gain margin read at the crossover
   The first loop bench took the highest gain above the crossover as the
   gain margin and so reported 0.07 dB. It now reads the gain where the
   phase comes closest to -180 degrees.

3.6 Reference still dead 30 ns after a fast ramp
   The start-up kick of 5 uA charged the 12 pF mirror gate line in about a
   microsecond, so the reference carried 0.07 uA and the oscillator had not
   started 30 ns after a 10 ns ramp at slow. The kick device is now strong,
   a second device pulls the gate line down while the reference is below
   about a third of its current, and the sense sink is 3 uA. The reference
   settles within about 10 ns of the ramp at every corner.

4. Benches
----------

4.1 Bias stand-ins that drifted from the design
   The oscillator, buffer, transformer and pair benches biased their blocks
   from ideal sources that copied values the design no longer had (160 uA
   against 200 uA for the oscillator, 8 uA and 25 uA against 4 uA and 10 uA
   for the pairs). With the real bias the oscillator read 24.45 GHz and
   162 mV per side on code 01 at typical, against 24.22 GHz and 128 mV on the
   stand-ins, and the transformer rows missed at slow and fast. Every block
   bench now takes its bias from riolt_bias at the corner being run.

4.2 Currents lost on reset
   In osc_free, reset between trim codes drops the save list, and a let on a
   device's current then read its last scalar, so the currents came out as
   zero. The saves are repeated after each reset and the currents are read
   from saved vectors.

5. Output buffer
----------------

5.1 Feed bypass over the MIM area limit
   The buffer's feed bypass was one cmim of 81.6 um a side, 6659 um2, over
   the 5625 um2 that rule MIM.g allows one device. It is now two cmim of
   57.68 um a side with the same 10 pF.

5.2 Second harmonic common to both outputs
   P(3f) - P(2f) per side read 26.6 to 28.7 dB over the ten mismatch
   samples, against the stretch row's 30 dB. The tank's 16 GHz tone is common
   mode. The buffer's uncoupled L_O and its collector capacitance resonated
   near 18 GHz in the common mode, so the buffer amplified that tone and the
   output coupling passed it to each pin. L_O and L_M are now each one
   centre-tapped coil whose halves couple by k = 0.5, which moves that
   resonance to about 31 GHz. The tone at the load falls from 16 to 2.9 mV
   per side and the worst sample reads 40.7 dB (locktime at typical, ten
   samples, schematic). This was the first of the three attempts that the
   row allows, and it met the row. The coupling of 0.5 is an estimate for a
   two-turn symmetric coil and has no field solution behind it. With k = 0.3
   the nominal figure falls to 31.6 dB.

6. Drawn and extracted blocks
-----------------------------

The notes below come from runs of the extracted HBT blocks with the bias and
trim still on schematic transistors, made with ``signoff sim`` at the corner
named.

6.1 Tank 9 % low once drawn
   With the four blocks drawn, code 00 free-ran at 22.55 GHz at typical
   (band), against about 25.4 GHz on the schematic. The oscillator alone
   moved from 28.40 to 25.91 GHz (core_osc at typical). Its layout carries
   each tank node on a Metal2 track in both channels with a Metal3 feed past
   the row, because the cross-coupling caps sit on the base side, and the
   extraction gives about 12 fF a side to ground and 3.3 fF between the
   sides. With the buffer and injection blocks the tank gained about 37 fF a
   side. The fixed tank cmim was re-centred from 52 fF to about 30 fF.

6.2 Transformer 3 % low once drawn
   The 16 GHz peak fell from 15.98 to 15.55 GHz at typical and to 15.10 GHz
   at slow, under the 15.2 GHz limit (xfmr_ac, extracted). C_A and C_B were
   re-centred from 54 to 49 fF, which gives 15.56, 16.01 and 16.51 GHz at
   slow, typical and fast.

6.3 Buffer collector loaded by its wiring
   The collector lines of the drawn buffer carry about 12 fF more than the
   schematic's estimate, which detuned the collector node and cut the output
   at slow to 237 mV (band, slow). The collector shunt cmim was re-centred
   from 50 to 38 fF, so the total shunt stays as designed.

6.4 Injection drive lost to base wiring
   The drawn injection block has 5 to 7 fF on each base line against the
   3 fF of the schematic's estimate, which takes about a tenth of the drive
   that the 25 fF input coupling passes. The coupling is now 29 fF.

6.5 Trim steps after the corner spread narrowed
   Metal capacitance does not move with the cap and hbt corners, so once
   drawn the corners moved the free-running frequency by only about -2.8 %
   and +2.7 %, against -3.3 % and +4.7 % on the schematic. With the old
   2.4 % to 2.9 % steps the slow corner's two nearest codes lay 1.3 % above
   and 1.7 % below 24.0 GHz (band, slow), and its output fell to 221 mV at
   23.7 GHz. Legs of 16 and 31 fF centred slow within 0.1 % and gave 261 mV
   there but left fast 1.0 % high, and legs of 21 and 42 fF put slow 1.6 %
   low. Legs of 17.5 and 34 fF with 28 fF of fixed tank capacitance put code
   00 at slow at 23.99 GHz and code 11 at fast at 24.06 GHz.

6.6 Narrow lock range at the fast corner
   At fast, 1.26 V and 85 C the core locks only from about -1.5 % to +1.3 %
   of its free-running frequency (lockrange and band at fast, extracted).
   The reference is PTAT, so the oscillator runs at 1.33 times its typical
   current there, while the enhanced 3f current falls to 0.7 times its
   typical value, because the harmonic content of the class C pairs falls
   with the drive over VT. A lock range of 2.8 % leaves about 0.1 % for the
   offset of the nearest trim code. The attempts were:

   1. Re-centring the fixed tank capacitance and the buffer collector shunt.
      Code 11 free-ran at 24.07 GHz and 23.7 GHz did not lock (band, fast).
   2. A flatter reference, with half of the delta-Vbe resistor in rsil,
      whose temperature coefficient is +3100 ppm/K. The reference fell only
      from 67 to 63 uA at fast and 85 C (bias_dc), so it was not kept.
      Finer trim steps then centred slow but put fast's nearest code 1.0 %
      high, with two points unlocked.
   3. Restoring the injection drive lost to the base wiring (6.4), trim legs
      sized so that slow and fast each have a code within 0.25 % of
      24.0 GHz (6.5), and 850 uA rather than 800 uA in the buffer replica,
      which lifts the slow output at 23.7 GHz from 249 to 266 mV. Every
      point of the grid then locked at the three corners, but at fast the
      23.7 GHz point locks with 5.3 degrees of phase error peak to peak,
      close to the edge. A flatter oscillator bias is the fix that would
      give this corner margin.

7. Crossings
------------

The notes below come from ``make crossings`` on the blocks as first drawn.
Both cases stood on the pending list. The band at slow and 85 C was mended in
section 10 (10.6), and the saturation at the crossings is 10.19.

7.1 Trim range short at slow and 85 C
   At slow process, 1.14 V and 85 C code 00 free-runs at 23.73 GHz, 1.1 %
   under 24.0 GHz, because the hot devices add capacitance that the slow
   corner at -40 C does not. The grid points from 24.1 to 24.3 GHz do not
   lock there, and the output falls to 112 mV at an unlocked point. The
   trim was sized between slow at -40 C and fast at 85 C, and no code lies
   above code 00. A wider range upwards (less fixed capacitance with larger
   legs, or a third leg) is the fix; it was not made, because the fast
   corner's narrow lock range (6.6) leaves no room to move the codes.

7.2 Buffer base-collector forward bias when cold
   At 1.14 V and -40 C the buffer's base-collector junction is forward
   biased by 0.517 V at typical and 0.595 V at fast process, over the 0.5 V
   of the headroom rule, while the slow corner, where the row runs, gives
   0.434 V. The faster devices at the same base bias swing the collector
   lower at its trough. The fix is a lower base bias or a higher collector
   level in the buffer, traded against the output amplitude at slow; it was
   not made.

8. Behavioural model
--------------------

The notes below come from the model bench (``python3 -m riolt model``) at
the typical corner, on the extracted blocks, and from model runs made on its
fitted parameters.

8.1 Lock 24 % narrow with the tank's loss taken at rest
   With the tank's loss from the AC bench of the core at rest (1.64 mS), the
   model free-ran at 393 mV differential against 335 mV on the transistors,
   and locked over 5.65 % against 7.42 %. The buffer and the trim load the
   tank more at full swing, and the amplitude hangs on the small difference
   of the tank's loss and the pair's conductance, so 11 % more loss moves
   the amplitude by 17 %. A run of the core with 0 V sources in series with
   the pair showed the pair's describing function in place within 3 %. The
   loss and the capacitance are now set where the transistors free-run
   (1.84 mS at typical), and the AC bench keeps the coil and the steps
   between codes. The width is then 7.19 %.

8.2 Own and mixed terms not told apart
   A first fit took the pair's own and mixed terms and one common phase
   from the runs with node B free. It left 38 % rms error at EN = 1 and
   49 % at EN = 0, and it split the current into two large opposed parts
   (the mixed term 5.5 times the own at 168 degrees), because at one drive
   both grow alike and differ only in how the 16 GHz network turns them.
   The pair's own current is now measured with node B held at AC ground by
   100 pF, which also fixes the common phase. Each EN state then fits its
   own odd terms, which take up the part of the mixed current that does not
   turn with frequency, and its filtered terms. Each point is weighed by the
   pair's own current there, because at EN = 0 the sum passes near zero
   (0.22 uA at -4 dBm and 8 GHz).

8.3 Polynomial swinging between the fitted powers
   With the injection fitted at -10, -4, 0 and +6 dBm only, the fitted 3f
   current at 8 GHz fell from 358 uA at 0.56 V to 171 uA at 0.70 V of
   input, and the model's lock range at +4 dBm came out narrower than at
   0 dBm. The pair's own charge, fitted as c0 v + c2 v^3 with c2 below zero,
   also turned its incremental capacitance negative above about 1.1 V, and
   the model ran away to 7 V on the tank at +6 dBm. Four more powers at
   8 GHz (-7, -2, +2 and +4 dBm) now hold the polynomial between the points,
   and the pair's capacitance is one value, taken from its describing
   function at the free-running amplitude. The lock range then rises with
   power over the whole sweep.

9. Wiring resistance of the drawn blocks
----------------------------------------

The notes below come from the redraw of the four HBT blocks on a ground
plane. Runs named ``RC`` simulate Magic's RC extraction of a block, runs
named ``C`` its capacitance-only extraction, both through ``signoff sim``
at the corner given.

9.1 Grounds through the dummies and single vias
   On RC extraction the first drawn buffer gave 160.6 mV per side at slow
   against 273.6 mV on C (buffer_drive), and the push-push pair's 2f current
   fell from 2309 to 1102 uA (core_pushpush, slow). Each block's lower
   ground reached its VSS port only through the dummies' straps and single
   cuts (about 20 ohm, 14 ohm in the buffer), and each stack of single cuts
   added 9 ohm a level, so 29 ohm lay in series with some caps. Every block
   now has a Metal4 ground plane over it, every ground point is stacked
   straight into it through cut arrays on one grid, and the 10, 20 and
   150 ohm degeneration paths are drawn with wide pads and straps. The
   push-push and buffer emitters each got a resistor (and in the buffer a
   bypass cap) of their own under their unit, so that no emitter strap
   crosses the row.

9.2 Oscillator tank lines on Metal2
   The first redraw ran the tank nodes on 2.4 um Metal2 lines with via
   stacks up to the caps, 1.5 to 2.0 ohm from the port to the tank and
   cross-coupling caps. core_osc at slow swung 266 mV per side on RC
   against 335 mV on C. Setting the tank lines' resistors of the RC netlist
   to zero gave back 51 of the 69 mV, because the 80 fF coupling caps in
   series with about 4 ohm load the tank like a 1.3 kohm resistor. The tank
   nodes now run on TopMetal1 strips at the row ends, with the tank and
   cross-coupling caps sitting on them (0.03 to 0.07 ohm). The rest of the
   loss came from the 150 ohm tail. Magic puts the emitter net's node at
   one unit and charges that unit's eight internal Via1 cuts with all four
   emitters, and it puts about 7.5/w ohm on each rppd head where the kit's
   model takes off 4.5/w. XRE was redrawn 4 um wide (150 ohm as before),
   which halves its heads. core_osc now moves by 1.1, 2.4 and 1.0 % at tt,
   slow and fast between C and RC.

9.3 Plane wider than rule Slt.c allows
   A plane of one sheet broke rule Slt.c, which allows no Metal4 wider than
   30 um without slits. The plane now has 2 um holes every 20 um, each left
   out where a cut or another Metal4 shape is near. A Via4 array under a
   large MIM also fills its holes, so the 57 um bypass caps reach the plane
   through Via4 bands beside the plate instead. In the push-push block a hole
next to the corner of a keepout left a Metal4 strip narrower than rule M4.a
allows. The damping resistor's ground stack now sits beside that place, and
the plane leaves out every hole near another Metal4 shape.

9.4 Plane cut off by keepouts
   The plane keeps clear of signal Metal3 and Metal5. In the push-push block
   the keepout of a coupling cap's bottom plate cut a substrate tie's stack
   off the plane, and LVS reported an untied substrate; the caps now sit
   below the ties. In the injection block the emitter bar and the tank lines
   cut the plane in two, which left 0.88 ohm to C_B's ground; a TopMetal1
   bridge over the axis brings it to 0.63 ohm.

9.5 One free-running run stepped through the codes
   To save CPU time with the band rows at both temperature ends, the four
   free-running runs of the band and stress benches were tried as one run
   that steps TRIM through the codes every 3.5 ns. Code 10 then read
   24.05 GHz, above code 01 at 23.94 GHz (band at tt), because the trim
   switches' drains and sources sit on 40 kohm bias resistors and settle
   over several nanoseconds after each step. The four runs also take only
   about a sixth of the band bench's simulated time, so a settled stepped
   run would save little. The four separate runs were kept.

9.6 Tank and transformer low once redrawn
   The redrawn blocks carry about 10 fF a side more on the tank than the
   first drawing (47 against 37 fF), and nodes A and B gained 5 and 8 fF.
   With the old values the transformer peaked at 15.03 GHz at slow, under
   the 15.2 GHz limit (xfmr_ac), and every code free-ran about 3 % low
   (band at every corner and temperature end). C_A and C_B were re-centred
   to 44 and 41 fF (15.59, 15.99 and 16.44 GHz at slow, typical and fast).
   With 18 fF of fixed tank cmim the fast corner at 85 C free-ran at
   23.99 GHz on code 11 and missed 24.3 GHz, because it locks only from
   about -1.3 % to +1.1 % there; 17.3 fF put it at 24.03 GHz and locked the
   grid. The slow corner at -40 C then gave 249.6 mV at 23.7 GHz. The
   buffer's collector lines carry about 20 fF of wiring against the 12 fF
   its shunt was centred for, so the shunt was re-centred from 38 to
   31 fF, which gave 255.9 mV there. The wider base lines of 9.8 added
   capacitance again, and the fixed tank cmim is now 15.6 fF.

9.7 Slow process at 85 C
   With the band rows now held at both temperature ends, slow process at
   1.14 V and 85 C free-runs on code 00 at 23.82 GHz, and 24.2 and 24.3 GHz
   do not lock (125.8 mV at an unlocked point). No code lies above code 00,
   and the trim range and the lock width at this corner are set by the
   circuit, which the redraw did not change. Both rows stand on the pending
   list with these figures.

9.8 Whole-core figures that moved on RC extraction
   The first run of make rccheck on the redrawn blocks moved three figures
   by 3 % or more between C and RC: at typical the phase error (0.53 to
   0.51 degrees) and the fundamental rejection (56.3 to 54.3 dB), and at
   slow and 85 C the amplitude at an unlocked point (125.8 to 120.7 mV).
   Setting one block's wiring resistors to zero at a time in the RC netlist
   of lock24 showed the amplitude's move in the buffer (about 12 mV, half of
   it in the rppd heads of its 40 ohm emitter resistors) offset in part by
   the injection block's termination (about 9 mV the other way, because its
   heads raise the drive), and the rejection's move mostly in the injection
   block's 0.6 um base lines (1.0 of the 2.0 dB). The phase error moved by
   0.05 to 0.1 degrees whichever block was changed, because it is the
   seeded tank noise seen through the lock. The attempts were:

   1. The injection block's base lines widened from 0.6 to 1.2 um. The
      rejection's move fell to 3.2 %, but the amplitude's grew to 3.1 %, and
      the wider lines took about 11 % of the injection current (92 to 81 uA
      at slow, core_inject on C), which lost 24.3 GHz at fast and 85 C.
   2. The buffer's base lines widened from 0.8 to 1.2 um and the
      oscillator's from 1.2 to 1.6 um. Every typical figure then moved by
      less than 3 % (amplitude -2.8 %, rejection -2.8 %), but the tank moved
      0.5 % down, and the fixed tank cmim was re-centred to 15.6 fF.
   3. The injection block's input coupling raised from 29 to 33 fF, to give
      back the drive that the wider base lines take (90 uA at slow). The
      typical figures move by -2.9 % (amplitude), -2.6 % (rejection), -0.9 %
      (phase error) and -1.3 % (power), and the band locks every point at
      fast at both temperature ends again.

   At slow and 85 C two grid points stay unlocked (9.7), and the amplitude,
   rejection and count of unlocked points read there are those of a beating
   output, so they move by more than 3 % with any small change. That case
   stays listed until the circuit locks there.

9.9 Fault builds racing in the kit's PCell library
   A CI run failed the planted fault moved_resistor because its layout build
   stopped with "No such file or directory: /tmp/bondpad_code_pre.py". The
   kit's PCell library writes and deletes files of fixed names in the temp
   folder while it loads, and the sign-off tool builds the planted faults'
   copies side by side, so two builds raced on one file. The layout script
   now gives each run a temp folder of its own before the library loads.

10. Lock and swing over corners, temperature and reference power
----------------------------------------------------------------

The notes below come from the work that holds the lock over every corner,
both temperature ends and 3 dB of reference power. Runs are ``signoff sim``
runs of the project's benches on the capacitance-only extraction of the
drawn blocks, unless a note says schematic.

10.1 Free-running output spread over the corners
   With the oscillator and buffer on the PTAT reference, the free-running
   output per side ran from 136 to 168 mV at slow and -40 C to 484 to
   531 mV at fast and 85 C. Their replicas now hang on a flat current (a
   Vbe/R current added to a copy of the delta-Vbe current in a loop of its
   own), which cut the spread of osc_free's worst code from 3.6 : 1 to
   2.4 : 1 (174 to 422 mV). The temperature part fell to 1.02 : 1 at slow
   and 1.10 : 1 at fast, and what remained came from process: at one
   current the hbt corner moved the output by -19 and +23 % and the rppd
   corner by -12 and +14 %. No current drawn from rppd removes that, so the
   spread target of about 1.3 : 1 was not met this way.

10.2 Oscillator current rising with its own swing
   With the stronger injection of 10.3 the locked tank swing reached 0.43 V
   per side at fast and -40 C, and the oscillator's average current rose
   from 0.77 mA at rest to 1.6 mA, because its class C pair rectifies the
   swing that its AC-coupled bases see and the 150 ohm emitter resistor
   only partly resists it. The base-collector forward bias reached 0.86 V
   in the oscillator (band at fast, -40 C). Lowering the base coupling
   from 80 to 18 fF stopped the oscillator starting within the stepped
   run's first 3 ns at slow and -40 C, and 40 fF still left 0.70 V. The
   oscillator's average current is now held by a servo that reads the
   drop over its emitter resistor against a flat current in an rppd
   replica, with the base coupling at 40 fF. The locked swing then came to
   0.21 to 0.29 V per side from slow to fast at -40 C.

10.3 Pair currents set by a servo
   Servo loops that set each pair's base bias from its sensed current
   (the push-push feed and a new sense resistor at the cold end of L_S)
   held the driven current within about 5 % from -3 to +3 dBm
   (pairs_driven, tt), but failed in the whole core for three reasons. The
   loop settled to 5 % only 6.6 to 9.5 ns after the input arrived, while
   the benches read the final 5 ns of a 12 ns run. At rest the servo holds
   the pairs at their driven current, so the injection pair loaded node B
   and the 16 GHz mode disappeared (xfmr_ac peak at 28.5 to 31.0 GHz). And
   when the reference arrived the pairs surged to 1.6 and 3 times their
   set current before the loops caught them, which drove the oscillator to
   0.65 to 0.72 V of forward bias within 0.5 ns of the input's start and
   stopped one band run at fast and 85 C with 'timestep too small'. The
   pairs now take their bias from replicas again. The injection pair is
   driven fully through 150 fF, and a 150 ohm emitter resistor bypassed by
   2 pF at the cold end of L_S sets its driven current, which moves from
   0.66 to 0.84 to 1.12 mA over -3, 0 and +3 dBm at tt (pairs_driven). The
   push-push pair stays set by its drive.

10.4 Injection at 85 C
   With both pair replicas on the flat current, the injection at 85 C fell,
   because a driven class C pair's current drops as VT rises. One band
   edge at -3 dBm stayed unlocked at tt, slow and fast at 85 C, and the
   output at slow and 85 C was 202 mV. With the replicas on the PTAT line
   and the injection replica raised from 75 to 100 uA, every band point
   and both edges lock at slow and 85 C.

10.5 Transformer after the emitter resistor
   The 150 ohm emitter resistor and its 2 pF bypass in series with L_S
   raised the 16 GHz mode to 16.70 GHz at tt and 17.13 GHz at fast
   (xfmr_ac), over the 16.8 GHz limit. C_A and C_B were re-centred from 44
   and 41 fF to 50 and 51 fF. C_A at 54 fF put its top plate 0.2 um from
   another Metal5 shape (rule M5.b), so it was drawn at 50 fF.

10.6 Band re-centred
   The larger trim legs carry 9.5 fF more a side when off and pulled the
   whole band down by about 3 %, and slow at 85 C, where code 00 is the
   highest, read 23.24 GHz. L_T was re-centred from 250 to 235 pH, which
   left code 00 at 24.23 GHz there and put 23.7 GHz at -3 dBm 2.2 % below
   it and out of lock. At 237.5 pH code 00 runs at 24.09 GHz at slow and
   85 C and code 11 at 24.04 GHz at fast and -40 C.

10.7 Trim switches settling in the stepped run
   The trim's switch drains and sources sat on 40 kohm and the gates on
   19 kohm, which settle over several nanoseconds (9.5). The drains and
   sources now sit on 5 and 10 kohm with pull-downs gated by the switch's
   own gate, the gate resistor is gone and the gate drivers are larger.
   Stepped every 2.5 ns, each code reads within 0.03 % of its separate run
   at tt, slow and fast (a scratch deck). Bit 1 still needs over 2.5 ns
   to settle when it turns off, so the stepped run turns bit 1 on only,
   in the order 00, 01, 11, 10.

10.8 Flat current slow to start
   After the 10 ns supply ramp of the startup bench at slow, 1.14 V and
   85 C the core had not started 30 ns later (1.7 mV per side against
   100 mV). The flat line FLAT carries several pF of mirror gates and was
   slewed by one 60 uA NMOS, so it had not settled 30 ns after the ramp
   and the oscillator's servo, whose reference and pull-up hang on it,
   held VBOSC low. The flat loop's 8.3 pF dominant pole was not the cause
   (1 pF gave the same start and 42 to 49 degrees of margin). The
   reference's start-up signal now also pulls FLAT down through a small
   NMOS while the reference is low. A 1 um by 0.13 um device stopped the
   slow, -40 C run with 'timestep too small' in the flat loop's copy
   transistor, and 0.5 um by 0.5 um starts the core at both temperature
   ends (startup, slow).

10.9 Saturation in the buffer at -40 C
   Base-collector forward bias in the buffer at -40 C reached 0.54 to
   0.57 V at fast and 0.50 V at typical in band runs with all the above,
   while the output at slow and both temperature ends stayed near 240 to
   290 mV. The attempts were:

   1. Buffer replica current lowered from 876 to 780 and 720 uA: 0.617 to
      0.544 V at fast and -40 C, while slow and -40 C fell to 246 mV.
   2. Buffer feed from 30 to 22 ohm, which lifts the collector by about
      60 mV: 0.551 V at fast and -40 C.
   3. Half the buffer current from the PTAT line, which lowers it at
      -40 C: 0.549 V at fast and -40 C, and 238 mV at slow and 85 C.

   The buffer's collector swing spreads about 1.6 : 1 from slow to fast
   with its current and the tank's swing held, because of the hbt corner's
   gain, and the base-collector forward bias and the output row pull the
   buffer's drive in opposite directions. The row stood on the pending
   list until 10.16 and 10.18.

10.10 Band edges at -3 dBm at 85 C
   The injection replica on the PTAT line sets how strongly the hot
   corners lock. At 100 uA one band edge at -3 dBm stayed unlocked at 85 C
   at typical, slow and fast, and at 130 uA slow locked both but the
   second code tried at typical and 85 C stopped with 'timestep too small'
   in the buffer. At 115 uA, with L_T at 236 pH, slow locks both edges at
   85 C and no run stops, while typical and fast still lose one edge there
   (CI run of commit 2d41ef9). The row stood on the pending list until the
   pairs were set from their replicas (10.13, 10.15).

10.11 The 16 GHz network at rest
   The injection pair's rest current, which its bypassed emitter resistor
   needs (115 uA a unit at tt), loads node B at rest. The transfer from A
   to B fell to about 50 ohm and broadened, its peak at fast rose to
   17.00 GHz against the 16.8 GHz limit (xfmr_ac), and the model bench's
   transformer fit found no -3 dB width in a sweep of 8 to 28 GHz or of 4 to
   36 GHz, so the model's lock width is not measured. C_B was raised from
   41 to 54 fF and C_A from 44 to 50 fF, the most its drawing allows (10.5).
   The driven phase at B, which judges the network in operation, holds at
   every corner (-5.0 to -3.0 degrees). Both stood on the pending list until
   10.15 and 10.17.

10.12 Start-up fault read as a crash
   With the flat loop's figure taken against an operating point of the
   settled state, the planted fault bias_startup_gate made that operating
   point fail to converge at -40 C, so the ramp bench gave no figure there,
   and the sign-off tool counted the fault as not caught (no item went from
   pass to fail). The ramp bench now reads the flat generator's Vbe/R
   current at the end of the 10 ms ramp, held to at least 20 uA like the
   reference's own row, with no operating point. The fault then reads
   4 pA of reference current, and the CI run caught it.

10.13 Push-push pair set by its drive
   The push-push pair's driven current followed its drive (0.30, 0.77 and
   1.70 mA at -3, 0 and +3 dBm at typical, pairs_driven), so the 2f at
   node B, and with it the enhanced injection, fell away at -3 dBm. The
   lock width at typical was 4.22 % at -3 dBm against 9.69 % at 0 dBm,
   and 3.28 % at 85 C and -3 dBm (lockrange at -3 dBm). The pair's four
   20 ohm unit resistors now meet at one node, which a 150 ohm resistor
   bypassed by 2 pF takes to ground, with its replica at 150 uA over
   620 ohm on the PTAT line. The driven current now moves from 0.90 to 1.11
   to 1.41 mA over -3, 0 and +3 dBm. Tried first on the schematic at
   typical: 100 ohm with a 150 uA replica gave 1.04 to 1.76 mA, over the
   1 mA budget, and 150 ohm with 200 uA gave 1.08 to 1.62 mA.

10.14 Growth of the lock width from -3 to 0 dBm
   With both pairs set from the reference, the injection still grows about
   1.56 times from -3 to 0 dBm, and the lock width at typical by 1.60 times
   (7.04 % to 11.25 %) against 1.25. The growth comes from how far the
   pairs switch at -3 dBm, not from their average current: the push-push
   pair at 120 uA over 150 ohm gave 252, 396 and 605 uA of 3f current at
   -3, 0 and +3 dBm (growth 1.57), and at 200 uA over 220 ohm 270, 412 and
   609 uA (1.53). The lock width at -3 dBm came to 6.11 % at typical and
   85 C, 5.63 % at fast and 85 C and 6.89 % at slow and 85 C, against
   7.2 %, while both band edges lock at -3 dBm at every corner that was run.

10.15 The 16 GHz network loaded at rest
   The injection pair's rest current loads node B through 1/gm (10.11). Its
   replica now runs at 80 uA a unit and its emitter resistor at 100 ohm,
   which keeps 0.90 mA driven at 0 dBm and gives the mode back a -3 dB
   width at rest. transformer_peak moved from 15.77, 16.34 and 17.00 GHz
   to 15.47, 15.95 and 16.49 GHz at slow, typical and fast (xfmr_ac).
   Scratch copies of the xfmr_ac deck tried first: node B's damping branch
   removed, 18.08 GHz at fast; both damping branches removed, 19.61 GHz;
   L_D and L_S at 640 pH, 16.53 GHz with no -3 dB width; the replica at
   60 uA with 75 ohm, 16.26 GHz. With the replica at 80 uA and the resistor
   kept at 150 ohm, the driven current fell to 0.77 mA and the injection to
   382 uA at 0 dBm, too weak. With the push-push pair changed and the
   injection replica still at 115 uA, every band point locked at fast and
   85 C, but the buffer reached 0.506 V of base-collector forward bias.

10.16 Buffer saturation at a lower collector impedance
   The buffer now drives the output through L_M of 620 pH instead of
   995 pH, so its collector sees about 42 ohm instead of 75 ohm, with its
   feed at 11 ohm and its replica at 400 uA from the flat line and 1000 uA
   from the PTAT line, the most the bias headroom allows at slow and
   -40 C (0.161 V against 0.15 V). The same output then needs less
   collector swing. The buffer's own forward bias at -40 C fell to 0.46 V
   at fast (from 0.593 V), and the output at slow and 85 C stayed at
   267 mV. Tried on the way: base coupling 86 fF instead of 120 fF, which
   left less load on the tank, so its swing and the oscillator's forward
   bias rose (0.632 V at fast and -40 C); L_M at 651 pH with a 10 ohm
   feed, Vce 1.408 V at fast and -40 C; 700 uA from the flat line, after
   which the core did not start at slow, 1.14 V and 85 C (1.5 mV 30 ns
   after the ramp). In scratch runs of the buffer alone, replicas of 2 mA
   put VBBUF over its headroom limit, 20 ohm emitter resistors widened the
   spread, and a collector load of 30 to 37.5 ohm dropped the output at
   slow and 85 C to 250 to 270 mV.

   The worst forward bias is not in the settled lock. It comes 2 to 2.5 ns
   after the reference arrives, when the tank overshoots to about 1.45
   times its settled swing, and with the buffer mended it lies in the
   oscillator's units (0.524 V at fast and -40 C).

10.17 Transformer fit of the model
   The model bench took the 16 GHz mode's centre and Q from its -3 dB
   width, which the loaded network at rest no longer had (10.11). It now
   fits a band-pass, a complex multiple of it by least squares, to the
   transfer from A to B over 12 to 21 GHz, with 2.1 % rms error at typical
   (16.40 GHz, Q 1.19). The model's lock width then came to 12.17 % at
   typical against 9.69 % from the transistors, 26 % apart against the
   goal of 15 %, on the circuit before 10.13 (model bench, tt). At EN = 0
   the two agree within 13 % (2.19 % against 2.50 %), so the model
   overstates what the enhancement adds near the lock edges.

10.18 Oscillator saturation while lock is acquired
   With the buffer mended (10.16) and the stronger injection (10.13), the
   highest base-collector forward bias moved to an oscillator unit, 0.507 V
   at fast and -40 C (signoff run of commit 6b01f9e), 2 to 2.5 ns after the
   reference arrives, when the tank overshoots its settled swing. The
   base coupling was lowered from 40 fF to 37 fF, which gives 0.479 V there.
   At 34 fF the forward bias fell to 0.454 V, but the core swung only
   42 mV 30 ns after the supply ramp at slow, 1.14 V and 85 C against
   100 mV (startup); at 37 fF it swings 160 mV.

10.19 Saturation at the crossings
   make crossings on commit 5c1a4c1 found base-collector forward bias of
   0.539 V in an oscillator unit at fast process, 1.14 V and -40 C, where
   the lower supply brings the tank's collectors down while the overshoot
   of lock acquisition lifts the bases, and 0.506 V in the buffer with res
   and cap at wcs and hbt at bcs at 1.2 V and -40 C, where the buffer's gain
   is high and its load resistance low. The corners of CI hold 0.479 V at
   most. It stands on the pending list with those figures.

11. Runs on schematic transistors
---------------------------------

The notes below come from the ten mismatch samples run with every block on
its schematic (``signoff sim signoff/riolt_schematic.toml sample_lock``).

11.1 Drawn blocks' schematics without their wiring
   On schematic transistors no sample locked at 24.0 GHz at typical, on
   commit 2d89047. Each sample's count picked code 11, which free-ran at
   26.6 to 27.1 GHz, and its 3f phase moved by 1550 to 3840 degrees over the
   final window. At the slow corner, 1.14 V, 3 of 10 samples did not lock
   within 16 ns at -40 C and 1 of 10 at 85 C, all on code 11. The fixed
   tank cmim had been re-centred on the extracted blocks, whose tanks carry
   their own wiring, while the four drawn blocks' schematics held none of
   it. The extracted runs of every row were right, and no bench ran the
   tripler on schematic transistors, so the gap did not show.

11.2 Wire loads refused in a drawn block's schematic
   The first mend put each drawn block's extracted wiring into its
   schematic as cparasitic. LVS then failed on all four blocks, because
   the sign-off tool takes cparasitic for an ideal element that cannot be
   drawn. The loads now sit in design/wires, written by layout/wire_loads.py
   from Magic's capacitance extraction, and make schematic splices them into
   copies of the schematics that only signoff/riolt_schematic.toml
   simulates. Every sample then locks within 1.50 ns at typical and
   1.625 ns at slow (commit b0a434f). The kit scales cparasitic with the cap
   corner, so at slow the schematic free-runs 1.5 to 1.6 % below the
   extracted blocks.
