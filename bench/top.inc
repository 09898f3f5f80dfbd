* ==============================================================================
* top.inc -- tripler with its sources, loads and tank noise
* ==============================================================================
* Expects the supply node vdd and the parameters f_in, t_on, amp, en0, en,
* t_en, trim1, trim0, t_trim and dt_trim.

xdut  vdd 0 inp inn outp outn en trim1 trim0  riolt

* ------------------------------------------------------------------------------
* Reference, 100 ohm differential, 100 ps ramp at t_on
* ------------------------------------------------------------------------------
bsp   sp  0  v = amp * sin(2 * pi * f_in * (time - t_on)) * min(max((time - t_on) / 100p, 0), 1)
bsn   sn  0  v = -amp * sin(2 * pi * f_in * (time - t_on)) * min(max((time - t_on) / 100p, 0), 1)
rsp   sp  inp  50
rsn   sn  inn  50

* ------------------------------------------------------------------------------
* Output loads, 2 pF and 150 ohm per side
* ------------------------------------------------------------------------------
clp   outp  loadp  2p
rlp   loadp 0      150
cln   outn  loadn  2p
rln   loadn 0      150

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------
ven   en    0  pwl(0 {en0 * vdd} {t_en} {en0 * vdd} {t_en + 100p} {en * vdd})
* From t_trim on, TRIM0 toggles at t_trim and t_trim + 2 dt_trim and TRIM1 at
* t_trim + dt_trim, so code 00 steps through 01, 11 and 10, one bit at a
* time. A run that holds its code puts t_trim past its end.
vtr1  trim1 0  pwl(0 {trim1 * vdd} {t_trim + dt_trim} {trim1 * vdd} {t_trim + dt_trim + 100p} {(1 - trim1) * vdd})
vtr0  trim0 0  pwl(0 {trim0 * vdd} {t_trim} {trim0 * vdd} {t_trim + 100p} {(1 - trim0) * vdd}
+                  {t_trim + 2 * dt_trim} {(1 - trim0) * vdd} {t_trim + 2 * dt_trim + 100p} {trim0 * vdd})

* ------------------------------------------------------------------------------
* Tank noise
* ------------------------------------------------------------------------------
* Seeded white current across the tank stands for the noise of the whole core,
* which starts the oscillator. bench/tank_noise.sp gives 13.5 pA/sqrt(Hz)
* across the tank at slow, 1.14 V and 85 C, which is 3.02 uA rms over the
* 50 GHz band of a 10 ps step.
inoise  xdut.tp  xdut.tn  trrandom(2 10p 0 3.02u 0)
