Design failures
===============

Each failure met while designing the first cut is kept here with its cause and
fix. Figures come from the schematic at tt, with ideal bias and common-mode
stand-ins in a scratch copy of the project, unless a note says otherwise.

1. Unit gain
------------

Without a cascode the unit gain A = G / go was about 22, against the 40 that
the capacitor sizing assumes. The intrinsic gm / gds of M1 at gm/ID 7.7 is
only about 30 at any length. An NMOS cascode on each main drain raised A to
about 95.

2. Loads in triode at ss_cold
-----------------------------

The PMOS loads of w=3.5u l=3u needed 0.32 V of V_SD,sat at ss_cold, while
only 0.29 V is left above vcm. They were widened to w=7u l=2u, which
needs 0.20 V.

3. Cascode gate above vdd
-------------------------

A cascode of l=0.13u, with its threshold and body effect, would need vcas above
the 1.08 V supply at ss_cold. Its length was raised to 0.5 um for a lower
threshold.

4. Q moved with the code
------------------------

The lag of M1 (charge partition) and its cascode was 1.5 degrees at 40 MHz. It
raised Q of the first biquad by 6.7 % at code 7 and by 1.5 % at code 0, so
code 0 lay 3.6 % below its ratio. A 15 fF cap_cmim from each input to the
cascode source on its output side cancels the lag in each unit that is on.
Copies on a cascoded dummy side keep the input capacitance equal in both
states.

5. Floating idle drains
-----------------------

The drains of the pair that carries no current floated, settled near the
output through the cascode channel, and put the phase-advance capacitors on
the output. Output capacitance doubled at code 0 and code 0 lay 13.5 % low.
Those drains are now pulled to vdd.

6. Leak through the idle cascode
--------------------------------

With its drains pulled to vdd and its gate on vcas, the idle cascode leaked
into the output, and G / go fell to 14 at code 0. The idle cascode's gate is
now switched to vss.

7. Test-path followers
----------------------

A follower of 20 um gave only 0.84 mS, because gm/ID of the HV PMOS is only
4 to 5 there. It was widened to 60 um at 400 uA. Halving the transmission
gates saved only 1.5 fF and made the flatness vary with corner, so the gates
were kept at NMOS 1 um and PMOS 2 um.

8. Bias lifts that grew with current
------------------------------------

With lift resistors of 137 um the constant-gm core gave the reference device
only 63 uS at the first rbias, so the top code lay near 35.5 MHz. Lowering
rbias to reach 71 uS raised every lift with the current: vcm went to 0.84 V
and vcas to 1.05 V at tt, which leaves too little for the loads at ss_cold.
The lifts were resized for the current at 71 uS, and rbias was then chosen
with them (run: tt operating points of the whole filter, schematic).

9. Tail in triode, and a common-mode loop that changed sign
-----------------------------------------------------------

With lifts of 90 um the unit tail sat at 0.21 V against a saturation voltage
of 0.235 V at tt. Its gds of 20 uS gave each composite a common-mode
transconductance of about 0.2 mS, so a common-mode change of node B moved
node A through the feedback composite and came back through the forward
composite. The node-B loops measured a loop gain of -4 at 10 kHz, that is
positive feedback, in the cmfb_loop bench at tt. The lifts were lengthened so
that the tail sits 70 mV above its saturation voltage at tt (gds 6 uS); all
eight loops then showed 84 to 110 degrees of margin at tt.

10. Conducting loads in an idle unit
------------------------------------

With its load switch open, an idle unit's load sources float. At ff_hot the
loads, with their gates still on vbp, conducted from outp to outn through
that node, so G / go fell to 16 at code 0 and code 0 lay 9.5 % below its
ratio (ac bench at ff_hot, schematic). An idle unit now switches its load
gates to vdd. Code 0 then lay 1.0 % below its ratio at ff_hot.

11. vcmfb above its budget
--------------------------

The first servo diode carried 16 uA and left vcmfb at 8.2 kohm at tt, twice
the budget of the design review. The diode and the servo's output devices
were doubled, which gives 4.1 kohm at tt and 4.5 kohm at ss_cold for 0.08 mW.

12. Cutoff drift over supply and temperature (not fixed)
--------------------------------------------------------

The top-code cutoff moves far beyond the 5 % of the specification at every
process (drift bench, schematic, whole sign-off run): about +15 % at -20 C
and 1.32 V, and -36 to -40 % at 85 C and 1.08 V. Two causes were found in
operating points at tt. The core current follows vdd by 21 % between 1.08
and 1.32 V at -20 C. The drain of the four-fold side and the source-drain
voltage of the mirror copy XPA both follow vdd, and the lifts raise the
core's positive-feedback gain to about 0.86, which multiplies the change.
Holding the four-fold drain at a fixed voltage in a scratch run halved the
change. Shorter lifts lowered it to 12 to 15 %, and longer mirror devices
barely moved it. At 85 C and 1.08 V the five-device stack of the unit (tail, switch,
M1, cascode, load and load switch) no longer fits: the tail and M1 sit below
their saturation voltages, and unit gm falls from 72 to 55 uS. The fix needs
cascoded mirrors in the core and lower saturation voltages in the stack, and
is left to the corner work. The row stays on the pending list.

13. Capacitors sized for the ideal bias
---------------------------------------

The cap_cmim sides sized for A = 95 and the ideal bias put the top code at
38.5 MHz with the real bias, where A is about 62 (ac bench at tt,
schematic). The sides were sized again from the lossy equations with A = 62.
Runs at targets of 40.8 and 41.6 MHz bracketed 40 MHz, and the target of
40.95 MHz gave 40.05 MHz.

14. Transconductance lock at 85 C
---------------------------------

The K = 4 core was replaced by a bias that locks the transconductance of a
replica unit to the bench resistor. The replica unit (tail, switch, M1 pair
and cascodes) has its gates 80 mV apart, set by a current from a resistor to
vdd through rppd, and its differential current is mirrored onto a node where
a pin follower sinks the pin current. A PMOS-input amplifier holds the pin at
twice the replica offset, set by the same current through matched rppd, so
the lock holds gm of M1 at 2 / rbias. Operating points of the bias with one
unit (scratch decks at every process, -20 to 85 C and 1.08 to 1.32 V,
schematic) went through four versions.

* PMOS mirror as a plain diode: the diode's V_SG left the replica's cascodes
  in triode at 1.08 V, and the lock settled near 28 uA at tt with unit gm
  84 uS against 71 uS.
* Mirror gate shifted 0.15 V below its drain, with the same shift on the
  driver side: from -20 to 27 C the unit gm held at 69 to 72 uS at tt and ss
  over the whole supply range. At 85 C every process fell into a second
  equilibrium at 2 to 5 times the tail current, with the tail and the
  replica's M1 in triode. vcm came from a diode that carried the lock
  current, so it rose with that current and pinched M1, whose falling gm
  asked for still more current.
* vcm fed from the start-up leg and vcas set a fixed step above vcm: the
  step resistor was a quarter of its intended length, the step came out at
  75 mV, M1 sat in triode everywhere and the lock ran to 40 to 80 uA.
* The same with the step at 0.3 V and the replica gates split about vcm, so
  the replica tail node sits at the unit's: unit gm held at 68.0 to 73.5 uS
  over all 15 points, and the lock has one equilibrium. This is the circuit
  as built.

15. Loads beyond the servo's reach
----------------------------------

With the lock in the filter, node A of biquad 1 sat 200 mV above vcm at tt,
and at ss, 85 C and 1.08 V the node-B loops latched low (operating points of
the whole filter, schematic). The load bias copy was one 7 um finger against
the tail's 4 um fingers, so the loads delivered about 6 % more than the pairs
sank, which is more than the 1/8 share on vcmfb can take back. The copy now
uses the tail's own fingers. The latch itself came from tails in triode: a
node that rose moved its tail into saturation, whose current then pulled the
next node down. Raising vcm (the vcm diode went from 4 to 6 um long) put
every tail in saturation and removed the latch. The servo's fixed share
XM12 was then halved, because at balance the servo delivered 11 uA more to
the vcmfb diode than the controlled loads need, which left 40 mV of error.

16. Unit gain over temperature
------------------------------

With gm held by the lock, the top-code cutoff still moved +6.6 % at -20 C and
1.32 V and -4.9 % at 85 C and 1.32 V at tt (drift bench, extracted core),
because G / go falls from about 140 at -20 C to 45 at 85 C (composite bench).
At 85 C the loads carry 1.5 times their current at 27 C and sit close to
their saturation voltage, so their gds more than doubles. Two remedies were
tried and dropped.

* Loads of 4 um length raised G / go at 85 C only to 45 and added 110 fF to
  every composite output, which node A of biquad 2 cannot take.
* A designed temperature slope of the lock (a third of the replica offset
  resistor in rhigh, whose -2300 ppm/K against the +170 ppm/K of rppd makes
  gm rise about 6 % to 85 C) brought the drift at tt to -2.0 to +3.4 % away
  from 85 C and 1.08 V. The extra current at 85 C then cost unit gain where
  the stack is tightest: the passband gain at ff_hot fell to -1.16 dB against
  the function row's -1.0 dB (thd bench, extracted core), and THD at ss_cold
  lost 0.3 dB of its 1.4 dB margin.

The lock holds gm flat, and the drift row stays on the pending list.

17. Cutoff at 85 C and 1.08 V (not fixed)
-----------------------------------------

At 85 C and 1.08 V the top-code cutoff stays about 20 % low at every process
(drift bench, extracted core). The lock needs about 1.6 times its 27 C current
there, and the tail, M1, cascode and loads then share 1.07 V with 20 to 55 mV
of saturation margin each. Within 50 mV of V_DS,sat the PSP output
conductance is several times its value in saturation, so G / go falls to
15 to 21 (composite bench at tt, 85 C, 1.08 V). Three attempts are recorded
with their figures:

* first circuit, K = 4 core with resistor lifts (note 12): -40.4 % at ss,
  85 C, 1.08 V;
* lock with the first unit sizes, vcm diode of 6 um (note 15): -32 % at tt,
  -35 % at ss and -30 % at ff;
* lock with 16 um tails, 14 um loads and 4 um cascodes, which saturate
  every device there: -19.6 % at tt.

A further step needs either less current at 85 C for the same gm (a wider M1,
which costs THD at -20 C) or one device fewer in the stack, and is left open.

18. Node-B common-mode loops with a low-overdrive tail
------------------------------------------------------

A tail of 16 um by 1 um gave V_DS,sat of 0.13 V but 13 uS of gds at 19 uA,
against 6 uS for the first 4 um by 2 um tail. In the sign-off run with the
extracted core the node-B loops of the first biquad measured a loop gain of
-39 at 10 kHz at tt and -11 at ss_cold (bench cmfb_loop), the positive
feedback of note 9 through the common-mode transconductance of the feedback
and forward composites. A tail of 8 um by 2 um (W/L 4, 2 um fingers) restored
negative feedback with 91 to 111 degrees of margin at tt and ss_cold.

19. Start-up transient stopped mid-ramp
---------------------------------------

With 20 pF on rbias and the 1 ms supply ramp, the transient stopped at
ff_hot near 0.44 ms (vdd about 0.58 V) with "timestep too small" on rbias
(bench startup, extracted core). A larger compensation capacitor on the pin
amplifier (4 pF) moved the failure to tt and slowed start-up at ss_cold to
8.1 us. A follower of 40 um instead of 10 um passed that case run alone but
not after the three cases before it, and a zero resistor did not help. The
same deck with the largest time step of the 1 ms ramps cut from 1 us to
400 ns completed every case at ff_hot with the first follower and a ripple
of 2e-7 % on the pin, so the stop is taken as the integrator's and the
bench keeps the 400 ns step.

After the load-gate switches of note 22 the same stop came back at ff_hot,
near 0.43 ms of the 1 ms ramp with 20 pF (CI run in a clean clone, extracted
core). That case completes when it runs alone and stops after the three
cases before it, so the stop depends on the state that the earlier
transients leave. Run whole with `signoff sim` at ff_hot, the deck still
stopped with the KLU solver, alone and with rshunt = 1e12, and completed
with KLU and the largest step of the 1 ms ramps cut to 200 ns, with the same
settling times to five digits. The bench now takes 200 ns steps on the 1 ms
ramps.

20. Start-up at ss_cold past 5 us
---------------------------------

With the 8 um by 2 um tail of note 18, the lock settled in 5.13 us after the
1 us ramp at ss_cold with 1 fF on the pin, against the 5 us of the startup
row (whole sign-off run, extracted core). With the 16 um by 1 um tail it was
4.87 us. The first guess, that the larger tail gate charge on vbn slowed
the lock, was wrong: a run that saved the bias nodes showed the lock settled
2.7 us after the ramp, and the rest of the time went to the load gates
(note 22), now mended.

21. Saturation margin of the unit stack (not fixed)
---------------------------------------------------

The row sat_margin asks for 50 mV above V_DS,sat (PSP vdss) on each
conducting tail, M1, cascode and load. Two sums keep it out of reach with
this stack.

* At 1.08 V the four margins of one unit add up to vdd less the four
  saturation voltages and the switch drops: 98 to 110 mV at 85 C at each
  process (headroom bench, extracted core, whole sign-off run in CI),
  against the 200 mV that four margins of 50 mV need.
* The input and output common modes are both vcm, so the margins of M1 and
  its cascode add up to V_GS of M1 less the two saturation voltages, whatever
  vcas is. At ff_hot, 85 C that sum is 9.8 mV at 1.08 V and 55 mV at
  1.32 V (same run).

Three attempts are recorded with their figures:

* first stack under the lock (4 um by 2 um tail, schematic): -64.5 mV at
  ss_cold, 85 C, 1.08 V, on M1 of the input composite;
* tail of 16 um by 1 um (whole sign-off run, extracted core): -2.0 mV at
  ss_cold, 85 C, 1.08 V, 7 of the 12 points below 50 mV; it was dropped for
  the node-B common-mode loops (note 18), and the 8 um by 2 um tail then gave
  -79 mV on the tail at ss_cold, 85 C, 1.08 V;
* vcas 0.26 V instead of 0.3 V above vcm (XRC of 260 um; headroom bench,
  signoff sim at ff_hot with temp = 85, before the switches of note 22 and
  while the bench still read code 7 on one unit only, as did the run it is
  compared with): the worst margin there moved from
  0.7 to 2.8 mV at 1.08 V and from -6.9 to 6.2 mV at 1.32 V, the sum of M1
  and cascode staying at 8.7 and 54 mV; the step only trades one device
  against the other, so it was left at 0.3 V.

Meeting the row needs a stack with one device fewer or a level shift between
the output and input common modes. The row stays on the pending list with
its best figure.

22. Load gates behind a weak pass switch
----------------------------------------

A scratch copy of the startup deck at ss_cold (1 us ramp, 1 fF, extracted
core) saved the bias and unit nodes. The lock had settled 2.7 us after the
ramp, but node A of both biquads then sat near 0 V for another 2 us, while
the supply current climbed slowly to its final value. When the tails came
on, the load gates (lgf) of every unit were still near vdd: they reach vbp
only through the 0.5 um NMOS pass switch XM24, whose gate is at vdd and
whose source sits near 0.54 V, near its threshold at ss, -20 C, 1.08 V. A
vbp branch of four times the current cut the settling from 5.13 to 4.25 us
(scratch run, extracted core), but the load gates still lagged: in the same
run with the schematic composite, lgf was 0.22 V above vbp 2 us after the
ramp. XM24 and XM26 of 2 um with the first vbp branch cut it to 3.73 us
(scratch run, schematic composite). With all four load-gate switches of 2
um, startup at ss_cold read 3.81 us, but cm_error at ff_hot went from -26 to
-47 mV (whole sign-off run, extracted core): in a conducting unit the pull-
ups XM25 and XM27 sit off with vdd less vbp across them, and at ff, 85 C
their leakage flows into vbp and vcmfb and weakens the loads. The pull-ups
went back to 0.5 um, which gave -25.4 mV (cmerror bench at ff_hot, extracted
core). Only the pass switches XM24 and XM26 are 2 um now, and startup at
ss_cold reads 3.78 us (signoff sim, extracted core).

23. Unit gain at 85 C (not fixed)
---------------------------------

The design review asks for G / go of at least 40 at every corner and
temperature. The composite bench (extracted composite, `signoff sim` with
temp = 85 and vdd of 1.08 and 1.32 V) gives, at the lower of codes 0 and 7:

* tt: 19.9 at 1.08 V and 39.9 at 1.32 V (64.3 at 27 C and 1.2 V);
* ss: 27.5 and 47.5 (79.9 at ss_cold);
* ff: 14.3 and 29.5.

At 85 C the lock draws about 1.4 times the 27 C current (24.6 against
17.2 uA a tail at tt), so the loads and the cascode sit within 50 mV of
V_DS,sat (note 21), where their output conductance is several times its
value in saturation. Three attempts are recorded:

* a cascode on each main drain (note 1): A from 22 to about 95 at tt;
* loads of 4 um length (note 16): 45 at 85 C and 1.32 V at tt, but 110 fF
  more on every composite output, which node A of biquad 2 cannot take;
* vcas 0.26 V above vcm instead of 0.3 V (composite bench at ff_hot,
  extracted composite, both runs with the 2 um pull-ups of note 22): 29.1
  to 34.8 against 30.6 to 35.9, because the margin that the cascode gains,
  M1 loses (note 21).

The gain at 85 C needs the same headroom that the drift and sat_margin rows
need, and stays on the pending list with its worst figure.

24. gm/ID of M1 at -20 C (not fixed)
------------------------------------

The design review aims at gm/ID of at most 8.5 for M1 at -20 C, for THD.
With gm locked to rbias, gm/ID follows from M1's W/L and the temperature.
The composite bench's lone unit at the bias of the filter gives 8.0 at tt
and 10.0 at ss_cold, at 17.2 and 13.5 uA a tail (m1_gm_over_id and tail_ua,
signoff sim, extracted composite). Three attempts are recorded, the last
two in a scratch copy with M1 and its copies resized:

* first circuit, K = 4 core: 9.9 at ss_cold (operating point of the whole
  filter);
* M1 and its five copies in the bias of 0.85 um instead of 1 um: 7.1 at tt
  for 12.6 % more tail current (19.3 against 17.2 uA); at ss_cold the
  operating point of the bias did not converge;
* the same at 0.7 um: 6.0 at tt for 31.5 % more tail current, and at
  ss_cold the lock settled at a wrong point (vcm 0.49 V, 5.8 uA a tail).

8.5 at -20 C needs about 17 % more current at the same gm. That takes the
power at tt to about 2.4 mW against 2.5 mW, and raises V_DS,sat at 85 C,
where the stack already has no margin (note 21), and a narrower replica
pair leaves the lock without a clean operating point at ss_cold. THD, which
the target serves, is met at every corner: -38.2 dBc at ss_cold against
-36 dBc (whole sign-off run). The row stays on the pending list.

25. Headroom bench read code 7 on one unit only
-----------------------------------------------

At code 7 the headroom bench skipped the idle probe with ngspice's
`continue`, which left every loop up to the outermost: the code-7 pass read
the conducting probe of the first composite and went on to code 0, and
printed no worst figure and no error for code 7. The sat_margin figure came
from code 0 alone. Found while reading the device lines of a sign-off run
(ff_hot, 85 C, 1.08 V: -19.7 mV on a cascode at code 7 against a printed
worst of -4.6 mV). The bench now picks its list of probe states per code
instead of skipping one, and prints an Error line unless both codes run to
their end. The worst figure stays at ss_cold, 85 C, 1.08 V, at code 0.

26. Model transients stalled behind a series resistance
-------------------------------------------------------

The fitted Verilog-A model carried each node's whole capacitance behind one
series resistance, so that its loss grows as f^2 as the transistors' does.
The excess-phase term of the damping composite, whose input and output are
the same node, then left a small negative capacitance alone on that node,
with a pole of a few picoseconds. The model's ac analyses were right, but the
transients of the sequencer bench ran for over 13 minutes of CPU without
finishing, against 4 s before. Half of each node's capacitance now sits on
the node itself and half behind a resistance four times as large, which
gives the same admittance to first order. The sequencer bench runs in 4 s
again (`signoff sim` at tt).

27. Noise sweep read its cutoff from an empty vector
----------------------------------------------------

The noise sweep bench set its cutoff vector to zero before the measure, as
bench ac does, and checked it afterwards. With a noise analysis in the same
loop the measure's result was no longer found by name, so the printed f-3dB
was empty while the noise figures were right. The bench now takes the
measure's own result and lets a failed measure stop the run.

28. Common-mode loop bench refused KLU's singular-matrix warning
----------------------------------------------------------------

With KLU, ngspice warns of a singular matrix when a Newton pass meets a zero
pivot, and then reorders or steps gmin and converges. The cmfb_loop script
failed on any such warning, so it ran on the slower sparse solver. A first
mend failed the run when the warnings outnumbered the completed gmin
steppings: at tt 21 warnings met 19 steppings, because some were answered by
a reorder inside a plain Newton pass (`signoff sim` at tt). The script now
fails on a failed operating point, stepping, transient operating point or
analysis, and no longer on the warning, and runs with KLU: the same phase
margins at tt in 211 s instead of 431 s.

29. Cascoded stack with a series-resistor lead (not carried through)
--------------------------------------------------------------------

The cascoded unit was tried with its four advance capacitors replaced by a
resistor in series with the integrating cap_cmim, the freed capacitance spent
on loads of 21u+3u and cascodes of 8u/0.5u, steering switches of 4u and no
load source switch (trial composite bench with its bias, schematic, `signoff
sim --schematic` at the six trial points of the design review). The two sums
of note 21 rose by 10 to 20 mV (M1 and cascode) and 21 to 47 mV (tail and
load), not by the 90 and 50 to 90 mV they lack: the tail kept -47 mV at ss,
85 C, 1.08 V and the cascode 34 mV at ff, 85 C, 1.08 V, and G / go fell to
20.0 at ff, 85 C, 1.08 V. The composite's input fell 264 fF and its output
rose 78 fF per side, so node A of biquad 2 stays over its budget. The stack
was not carried through.

30. Cross-coupled pair on the tail node of the uncascoded unit
--------------------------------------------------------------

The uncascoded unit needs a negative conductance for its gain. A narrow long
cross-coupled pair on the pair's own source node (0.15u/6u) takes a fixed 3 to
5 % of the tail and gave G / go of 21 to 107 over the trial points (schematic).
The kit's generator cannot draw it: below 0.3 um width its own gate strip lies
0.12 to 0.16 um from the source and drain metal1, which fails M1.b inside the
device cell. At 0.3u/12u, the same W/L, the gate area on each output became 4
times larger: the composite's output capacitance rose to 638 to 725 fF per
side on the schematic and 903 to 988 fF extracted, against the 1.70 pF that
node A of biquad 2 may carry in all (composite bench at tt). The pair now runs
in weak inversion at 0.3u/0.5u from a tail of its own (0.3u/2u on vbn) with
its own steering switches. Its gm follows the lock current over temperature,
and the output capacitance fell to 235 to 246 fF per side on the schematic,
within 11 fF from code 0 to code 7.

31. Headroom against THD in the uncascoded unit
-----------------------------------------------

Without a cascode the tail and the loads share what V_GS1 leaves of 1.08 V
at 85 C, and M1 keeps about a threshold voltage of margin that nothing else
can use. A wider M1 needs less current for the same gm and lowers V_GS1 and
every saturation voltage, but raises gm/ID and the third harmonic at -20 C.
Top-code drift at ss, 85 C, 1.08 V (bench drift) and THD at ss_cold (bench
thd), both on the schematic with the capacitors of the landed filter and
loads of 28u+4u:

* M1 1u: -11.9 %, -38.0 dBc;
* M1 1.1u: -7.5 %, -37.3 dBc;
* M1 1.25u: -4.7 %, -35.8 dBc (THD missed);
* M1 1.5u (cross pair on the tail node): -5.2 %, -33.2 dBc (THD missed).

With M1 at 1.1u every other drift point lay within -5.3 to 4.7 %, the spread
coming mostly from the supply (note 34).

32. Loads of the uncascoded unit
--------------------------------

With the landed loads of 14u+2u per side and M1 at 1.1u, the top code fell
15.0 % at ss and at tt, 85 C, 1.08 V (bench drift, schematic), with the loads
within 30 mV of V_SD,sat. Loads of 28u+4u, with the servo diode, the vbp copy
and the load-gate pass switches doubled with them, gave the figures of note
31. Their drain capacitance and longer buses cost node capacitance (note 33).

33. Common-mode loops and node capacitance of the uncascoded unit (not fixed)
-----------------------------------------------------------------------------

The uncascoded unit with M1 at 1.1u, the weak-inversion cross pair, a 36u/2u
tail and loads of 28u+4u, with the cap_cmim sides fitted again from the lossy
equations, met on the schematic at tt, ss_cold and ff_hot: code ratio (0.29 %
worst), peaking (0.26 dB at ff_hot), THD (-37.4 dBc at ss_cold), the function
row (-0.92 dB at ss_cold), start-up (4.27 us at ss_cold) and, at 85 C and
1.08 V, the passband gain (-0.89 dB worst) and code ratio (0.81 % worst)
(benches ac, thd and startup, `signoff sim --schematic`). Two faults stop it:

* the node-B common-mode loops were positive feedback at tt and ss_cold
  (bench cmfb_loop: loop gain -33.8 and -30.2 at 10 kHz), the case of note
  18. The 36u/2u tail runs near weak inversion, where its gds (11 uS at tt)
  follows gm rather than L, so a longer tail barely helps (9.4 uS at 4 um).
  A 3/16 controlled share of the loads, a W/L 12 tail 3 um long and a
  shorter servo mirror gave 70.9 to 104.9 degrees at the three corners, but
  left the tail 0.66 mV over its 50 mV margin at ss, 85 C, 1.08 V (benches
  cmfb_loop, cmerror and headroom, schematic);
* drawn with the same matching as the landed core, the unit is 60.5 um wide,
  and its extracted composite has 461 to 469 fF of output and 206 fF of input
  capacitance per side (composite bench at tt), which puts 1.87 pF of
  parasitics on node A of biquad 2 against the 1.71 pF that its Q wants at
  this A. With the tail in 4 um fingers and a substrate tie above the input
  row (rule LU.b), the unit is 39.1 um wide and the composite has 442 to
  449 fF and 187 fF, still 1.77 pF on that node: the wiring of the wider
  loads and of the cross pair, not the bus length, carries most of it.

The landed cascoded unit stays in the filter.

34. Supply term of the lock without replica cascodes
----------------------------------------------------

In the uncascoded bias the replica's M1 drains sit on the lock mirror, about
vdd less V_SG, while the unit's drains sit at vcm. Through channel-length
modulation the locked gm then follows vdd: unit gm moved -1.9 to +4.7 % from
1.2 V to the supply extremes (bench biasgm, schematic, ss, 85 C, 1.08 V worst),
against the 2 % of row bias_gm, and spread the top-code cutoff by 6 to 9 %
between 1.08 and 1.32 V. NMOS cascodes that hold the replica drains at vcm
would need a gate above vdd, so two small amplifiers held them there instead
(one servoes the mirror gate so that x follows ya, one integrates ya against
vcm and drives the tail copy). With both drains within 19 mV of vcm the
supply term was still 1.8 % at -20 C: the pin voltage comes from a PMOS copy
of the start-up current, whose current follows vdd through channel-length
modulation, while half of the replica offset came from an NMOS sink that does
not. Feeding that sink from a second PMOS copy through a diode gave both the
same supply term, and unit gm then moved -0.77 to +1.05 % over the twelve
drift points (bench biasgm, schematic). The two amplifiers made the lock ring
after the 1 us supply ramp at ss_cold (bench startup, schematic: no settling
in 20 us, 14 % ripple on the pin), which is not solved. The same mismatch of
supply terms sits in the landed bias, where bias_gm is met at 1.83 %.

35. Start-up transient stopped on the shorter slow ramp
-------------------------------------------------------

The slow supply ramp of bench startup was cut from 1 ms to 100 us to shorten
CI: with the start-up resistor XRS opened the lock still stays at 15 nA after
a 100 us ramp at ss_cold, so the case still needs the start-up leg. With the
200 ns largest step of the 1 ms ramps, the 20 pF case at ff_hot stopped at
45.9 us, mid-ramp, with "timestep too small" on rbias (`signoff sim`, bench
startup at the three corners, extracted core), the stop of note 19. The same
deck with 100 ns and with 50 ns steps completed every case at ff_hot with the
same settling times to five digits and a ripple below 3e-7 %. With 100 ns
the three corners gave the figures of the 1 ms ramp: settled before the end
of both slow ramps, and 3.77 us worst on the 1 us ramp at ss_cold. The bench
takes 100 ns steps on the 100 us ramps.

36. THD at ff, -20 C, 1.32 V (not fixed)
----------------------------------------

The crossings of revision 3 (design review, section 5) ran bench thd at ff,
-20 C with both supplies on the extracted core. At 1.32 V the top code gives
-35.98 dBc against -36 dBc (-36.50 dBc at code 0); at 1.08 V both codes
give -36.25 to -36.32 dBc (`signoff sim --at temp=-20 --at vdd=...`, corner
ff_hot). Ten tone periods instead of seven gave -35.978 dBc, so the bench
does not set it. The third harmonic carries it (HD3 -36.0 dBc, HD2 -75 dBc,
HD5 -73 dBc at code 7). The headroom bench shows why it grows at 1.32 V: the
cascodes sit at their saturation edge there (-3 mV) while M1 keeps 168 mV,
because the vcas step comes from the start-up leg, whose current rises with
the supply: 0.20 V at 1.08 V and 0.28 V at 1.32 V at ff, -20 C. The step
that shares the two margins evenly is 0.18 to 0.23 V at all twelve drift
points.

Four changes of the bias were tried (extracted core, the bias as schematic,
`signoff sim` of bench headroom at the twelve drift points, and of the
benches named, thd at ff, -20 C, 1.32 V):

* a PMOS diode of 4u/1u or 16u/1u from vcas to vcm, to clamp the step: it
  does not conduct below its threshold, and the margins moved by 4 mV at
  most;
* the step resistor 10 % shorter (280 um): THD -36.21 dBc with the cascode
  at 13 mV, bench cmfb_loop at ss_cold and the planted servo-sign fault
  (bench cmerror) as before, but M1 lost 5 to 7 mV at 85 C and 1.08 V and
  the top-code drift there fell from -12.2 to -13.1 % at ss and from -9.6
  to -10.1 % at tt (bench drift);
* half of the step current from the start-up leg and half from the lock
  (1.2 uA, a copy of XPD): the step held 0.17 to 0.24 V and THD was
  -36.53 dBc, drift moved 0.4 % at most and the tail at ss, 85 C, 1.08 V
  gained 7 mV, but the lock current now reaches vcm through the step
  resistor: in the whole sign-off run (scratch clone) the node-B common-mode
  loops at ss_cold had their low-frequency pole below 10 kHz (loop gain
  -19 - 124j there, which bench cmfb_loop rejects), one operating point of
  bench ac needed the transient fallback, and the planted servo-sign fault
  had no operating point at ff_hot, so it was no longer caught;
* the same with the lock share taken back out of vcm by a 0.55u/2u copy of
  the tail: the lock settled at a wrong point (step 0.5 to 0.7 V, the
  margins of M1, cascode and tail below -270 mV).

None was kept. The case stands as a listed item in signoff/pending with its
figure; a step that holds 0.2 V without coupling the lock into vcm is the
open fix.

37. vcm placement and supply term of the uncascoded bias
--------------------------------------------------------

vcm came from a long diode on the lock current and rose 215 mV from -20 to
85 C, while the window left by the tail and the loads rises only about
130 mV. The tail kept 23 mV at ss, -20 C, 1.08 V, and at 85 C, 1.08 V the
loads neared V_SD,sat, which cut the unit gain to 25 and took the offset
source XPH1 into triode. The bias of the uncascoded unit now places vcm an
rhigh drop, fed from the start-up leg, above a long diode on the lock
current, feeds the offset sink from a PMOS copy,
shortens the mirror's level shift to 0.11 V and cuts the rhigh share of the
offset to about 7 % of a side. Five steps failed on the way (bench biasgm,
and bench drift or thd where named, schematic):

* the long diode twice as wide: vcm fell 110 mV at -20 C and 190 mV at
  85 C, and the tail lost its margin at every point. A diode on the lock
  current alone keeps a fixed ratio of about 1.7 between its overdrive at
  85 C and at -20 C, so no size of it fits both ends;
* the diode on a copy of the start-up current: vcm rose 90 to 180 mV from
  1.08 to 1.32 V and by 50 mV more at ff than at ss, which put the loads at
  -19 mV at ff, 85 C, 1.08 V;
* a copy of M1 on the lock current below an rhigh drop carrying the same
  current: the drop followed the rhigh corner, so vcm sat 150 to 190 mV
  higher at ss than at ff, with the loads at 16 mV at ss, 85 C, 1.08 V and
  the tail at 17 mV at ff, 85 C, 1.08 V;
* no rhigh in the offset: gm held within -0.6 to +2.5 % of 27 C, but the top
  code fell 3.5 % at ss, 85 C, 1.08 V, where the unit gain drops. About a
  quarter of the former share balances that point against 85 C, 1.32 V;
* the cross-pair tail XM32 at 1 um: the change of 1/A at 85 C, 1.08 V fell
  to 0.0066, but the pair over-cancelled the output conductance and the
  unit gain turned negative at ff and at tt, 85 C, 1.32 V. At 4 um, 1/A
  changed by 0.016. The 2 um tail stays, and unit_gain_change is missed by
  0.0011 to 0.0022 at 85 C, 1.08 V, because any more cancellation turns the
  gain negative at ff, -20 C, 1.32 V, where A is already about 1500.

The resistor drop gives vcm a higher source impedance, about 70 kohm with
XCV and the wire load on it. THD at ff, -20 C, 1.32 V stays missed as
before (-34.8 against -35.1 dBc with the former bias): gm at ff is 3.7 %
lower with the smaller rhigh share, and the level of vcm does not move it
(-34.8 dBc with vcm 170 mV lower).

38. Damping on node B of the low-Q section (not kept)
-----------------------------------------------------

Node A of the second biquad carries three composite outputs and two inputs,
and its lossless Q of 0.54 wants only 0.54 G / w0 there. Moving the damping
composite onto node B of that section makes Q = sqrt(Cb / Ca), so node B
takes the small total and node A the large one, and the small node then
carries two outputs and two inputs less the output load's share: about
0.3 pF to spare with the drawn unit. On the schematic at ss_cold (benches
ac and thd, `signoff sim --schematic`, sides from the lossy equations of
that topology) the response was met, but THD fell from -37.2 to -33.5 dBc.
The forward and damping composites of that section then see the full
output swing at their inputs instead of about 0.6 of it, so their third
harmonic goes straight to the output. The damping stays on node A.

39. Node A of the second section on the extracted unit
------------------------------------------------------

The drawn uncascoded unit gives the composite 191 fF of input and 454 fF of
output capacitance per side (bench composite, extracted, tt), so node A of
the second biquad carries 1.81 pF of composites, detector and route against
the 1.66 pF of its lossless Q at 40 MHz. With the sides fitted to the
schematic the extracted filter read 37.0 MHz and 0.92 dB of peaking at tt
(bench ac). Two fits were run with scripts/side_fit.py on the model fitted
to the extracted core (bench model, tt), each with that MIM held at 8 um:

* an exact Butterworth needs the unit gm 8 % higher (rbias 26.8 kohm): the
  top code read 39.7 MHz with 0.008 dB of peaking and 2.31 mW at tt, but
  the extra current took the saturation margin at ss, 85 C, 1.08 V to
  3.7 mV and bias_gm there to 5.3 % (benches headroom and biasgm, extracted
  core, the bias of that time);
* with gm held at rbias = 29.0 kohm the first section takes up the
  difference, 0.03 dB rms from Butterworth up to 1.75 times the cutoff at
  tt. In the whole sign-off run (extracted core) that fit peaked 0.46 dB at
  ff_hot against the row's 0.3 dB: the cross pair cancels more of the
  output conductance at ff (A = 216 at ff_hot, 1430 at ff, -20 C, 1.32 V,
  against 77 at tt), so both sections lose less and their Q rises.

A third fit shapes the sides at ff, -20 C, 1.32 V, the point of least loss
(0.09 dB rms from Butterworth there), and rbias = 28.5 kohm centres the top
code at tt. In the model at the fitted corners this gives 0 dB of peaking
at tt and ss_cold, 0.09 dB at ff_hot and 0.13 dB at ff, -20 C, 1.32 V, and
the lossier corners round off below the cutoff instead. That round-off
costs the function row at ss_cold (note 41).

40. Model fit refused the f^2 output loss at ff_hot
---------------------------------------------------

In the first whole sign-off run of the uncascoded unit, bench model stopped
at ff_hot with "gox does not follow the units on and off", so neither model
row had a figure there. The part of Re y22 that grows as f^2 was 0.87 to
0.63 nS from code 0 to code 7 and bent by about 30 % between the codes,
under a Re y22 of 1.4 to 3.7 uS that the cross pair sets. The check judged
that bend against the part itself. A fit that judges the f^2 parts of Re y11
and Re y22 against the whole of Re y at the high frequency, with a test that
keeps a bend of 5 % of Re y22 failing, met both rows at ff_hot (0.045 % and
-0.31 %, `signoff sim`, extracted core). It goes in with the uncascoded
unit, because the landed unit's fit passes the check as it is.

41. Passband gain at ss_cold against peaking at ff_hot (not fixed)
-----------------------------------------------------------------

The uncascoded unit with the bias of note 37, the drawn unit of 41.5 um
pitch and the sides of note 39 met, in a whole sign-off run on the
extracted core, the drift row (-2.74 % worst, at ss, 85 C, 1.08 V), the
saturation margin (52.8 mV), unit_gain (30.4), function_hot_low (-0.91 dB)
and code_ratio_hot_low (-0.75 %), with every other row met but two:
unit_gain_change (0.0131 at ff, 85 C, 1.08 V) and the function row at
ss_cold, -1.06 dB at the thd tone against -1.0 dB. At ss_cold the unit gain
is 43, at ff_hot 216 and at ff, -20 C, 1.32 V about 1400, because the cross
pair cancels a nearly fixed part of the output conductance while the rest
of it moves with process. The passband at ss_cold loses about 0.43 dB to
that gain at DC, 0.26 dB to compression of the 200 mVppd tone (vlin 230 mV
against 305 mV at tt) and the rest to its lower Q. Three attempts, each on
the extracted core (whole sign-off run or `signoff sim` of benches ac, thd,
drift, headroom and biasgm):

* sides shaped at tt (rbias 29.0 kohm): the function row was met, but ff_hot
  peaked 0.46 dB against 0.3 dB;
* sides shaped at ff, -20 C, 1.32 V (rbias 28.5 kohm): peaking 0.09 dB at
  ff_hot, but -1.06 dB at ss_cold. A straight line between these two runs
  meets both rows only within 0.02 dB of both limits, and an optimisation of
  the sides on the fitted model for both rows gave 0.25 dB of peaking at
  ff_hot with -0.75 dB at ss_cold in the model, about -1.03 dB in the
  transistors by the offset between model and transistors in the two runs;
* M1 of 0.9 um instead of 1.1 um, with the sides fitted again: vlin at tt
  rose from 305 to 370 mV (bench model), THD at ss_cold fell from -38.3 to
  -41.2 dBc and the function row there rose to -1.01 dB, but the tail lost
  its margin at ss, 85 C, 1.08 V (-6.1 mV), drift there fell to -4.8 %,
  function_hot_low to -1.07 dB, and the unit gain turned negative at ff,
  -20 C, 1.08 V.

The uncascoded unit therefore does not go in: it would trade the function
row at ss_cold, met today, for the drift row.

Bench biasgm with the cross pair's tail at its gate on vss shows where the
spread comes from (schematic, `signoff sim` at the three corners). Without
the pair, 1/A at 1.2 V and 27 C is 0.046 at tt, 0.045 at ss and 0.048 at ff,
so the output conductance itself hardly moves with process. The pair removes
0.034 of it at tt, 0.025 at ss and 0.044 at ff, because the share of the
unit's tail current that its 0.3 um wide tail XM32 takes moves with process.
With XM32 at 3 by 20 um (the same W/L) the pair removed 0.051 to 0.067, and
the unit gain at 1.2 V and 27 C turned negative at every process. With XM32
at 0.6 by 5 um, A at 1.2 V and 27 C is 80, 77 and 88 at tt, ss and ff, and
over the twelve drift points it runs from 35 (ss, 85 C, 1.08 V) to 132 (ff,
-20 C, 1.32 V) instead of 30 to 1935; bias_gm stays within -0.64 to +0.93 %
and unit_gain_change is 0.0154. That tail is the next step, with the drawn
unit and the sides fitted again; it was not run on the extracted core.

42. Settling measure of bench codestep
--------------------------------------

Bench codestep compared each node common mode with its final value in a line
of the form `let away = abs(node - final) > tolerance`, and took the final
value from `let late = time > 1.4u`. On a let line of ngspice's control
language a `>` redirects the output to a file named by the next word, so
away held the plain difference, late held the time itself, and the settling
times that the bench printed (0.75 to 0.97 us at ss_cold) measured nothing.
The comparison now uses gt, the final value comes from an operating point at
the new code and mode, and the run fails when a node is still outside 5 mV
at the end of its window. The same step now settles in 2.4 to 2.6 us at
ss_cold (`make codestep` on 2026-12-24, extracted core). Its tests run the
deck on an RC stand-in with known settling times and bias dips. No other
bench compares on a let line.
