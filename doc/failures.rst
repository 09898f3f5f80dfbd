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
