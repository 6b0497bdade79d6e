# Design failures

Each entry names what failed, the run that showed it, its cause and the fix. Figures are from the schematic at the corner given.

## CCOs did not start after the supply ramp

The startup bench at tt showed both CCO outputs stuck low for the whole 25 us after a 2 us supply ramp. The centre-current gates of cco1 and cco2, and the CCO1-leg gate of the DAC, sit behind back-to-back diode filters with a pole far below 100 Hz. After the ramp each filtered gate lagged its diode by about a threshold and took milliseconds to settle, so the core had only its input current and the Schmitt pair stayed balanced. A PMOS switch across each filter now shorts it while rst_n is low, which gives the power-up bypass that the architecture asks for.

## Power-up bypass stayed off at ss_cold

With a plain pfet_01v8 as the bypass, cco2 still did not start at ss_cold: the switch's source sits at the diode's 0.75 V, which does not turn a cold pfet_01v8 on. An NMOS half added to make a transmission gate fixed the start but broke the trim at tt, where both CCOs ran at 6 to 7 MHz whatever the code (trim bench, three mismatch samples). The NMOS diffusion on the filtered gate joined it to the substrate, and the simulator's gmin across that junction, against the filter's near-zero conductance, pulled the gate halfway down. A real junction's leakage would do the same at 105 C. The bypass is now a single wide pfet_01v8_lvt with its well on the unfiltered side, so no junction on the filtered gate goes to the substrate. Both CCOs start at every corner within about 10 us, set by the 10 us reset of the startup bench. A later startup run with cco1's bypass shorted to its own source (tried as the planted fault) gave a start time of 1.7 to 2.2 us at every corner, earlier than the intact cell's 10.25 us, so that fault could not be caught and the planted fault is now in the rings (tests/faults/ring_without_twist.patch). The next entry explains why.

## Twisted rings miscounted CCO cycles

In the first whole-converter runs at tt the seven-stage ring of phase2 advanced more often than CCO2 had cycles, and sometimes reached states that a twisted ring cannot reach (1101001 after 1000000). The differenced samples then read up to 7 where CCO2 gave 4 or 5 cycles, and the slip detector held over-range. The rings bench, whose stand-in clocks are XSPICE sources, showed no error.

A short deck of the bias, CCO2 and phase2 alone (4 uA into CCO2, tt) found the cause in the simulation, not the circuit. With ngspice's own step control the ring made 20 to 40 stage changes for 10 CCO2 cycles, and stages also changed at the falling clock edge; the slave node of a stage was seen to flip in one step while its clock was steady. The kit's flip-flop netlists carry no junction capacitance, so their internal nodes move in tens of ps, and the steps that the CCO's slow ramps allow (0.2 to 2 ns) jump across the handover of the master and slave latches. An XSPICE clock sets a breakpoint at each edge, which is why the rings bench was right; a CCO's edge sets none. Tighter tolerances did not cure it (reltol 1e-4, trtol 1, chgtol 1e-16, Gear integration, trapezoid damping all still miscounted); a step limit did. With at most 0.2 ns a step, the same deck made exactly one single-bit change for each CCO2 edge at tt (18 of 18) and at ss_cold (13 of 13), with no change between edges.

Every deck in which a CCO clocks kit flip-flops now limits the step to 0.2 ns. Kit delay gates in the ring's D paths, tried first for hold margin, changed nothing and were taken out again. A heavier ring load, also tried, only moved the errors.

## Loop would not lock with the trims at code 16

A DC run at tt with both trims at 16 slipped continuously. At code 16 both CCOs sit above 16.384 MHz by design. The first integrator must then hold 9.6 e1 + 3.1 e2 of offset on top of the quantization error, and together with the ring fault above it crossed the XOR's range. The loop bench uses the trim codes that the trim bench finds at tt instead.

## Loop overruns its first integrator at +0.5 FS at tt

The first whole loop bench that ran to the end (make loop, tt, schematic, trims 15 and 16 as pins, 140 clocks a point with the 0.2 ns step limit) converted -0.25 V and 0 V: sinc2 means 3.323 and 4.164 against the ideal 3.2 and 4, with the XOR duty between 0.32 and 0.66 and no over-range after the first 16 clocks. At +0.25 V the code sat at 6 and 81 of the last 96 clocks were in over-range; the XOR duty reached 0.01 and 0.995, so CCO1's phase left the detector's range and slipped again and again. The 0 V point already carries a centre offset of 0.16 code (duty 0.56 to 0.66), which adds to the signal on the + side only. Not yet separated: the CCO1 centre at trim 15, the DAC's reach with four units on (second review, case 5), and the first integrator's peak with the fixed feedforward (second review, case 1). The next run should save the DAC legs' and CCO1's currents at +0.25 V. The -0.25 V run also printed a d_cosim 'time reversal' error from the Icarus bridge at 31.4 us (ngspice stepped back after the logic had advanced), so by the bench's own rule that run is void.

## Centre currents still far from settled when the reset ends

Found while looking at the fault above, in a startup run at tt that saved cco1's inner nodes (12 us, same deck). While rst_n is low the bypass ties the filtered gate ng to the reference diode ib, so the bias bank's small current has to charge the gates of all the long centre and trim devices as well as its own. At the end of the 10 us reset ib had reached only 0.6 V, and ng followed it. When the bypass lets go, ib rises to 0.82 V within about 1 us but ng stays at 0.59 V, and the back-to-back diodes, with 0.23 V across them, close that gap over milliseconds. cco1 then runs at a steady 6.1 MHz at tt from 11 to 25 us, where its code-16 frequency with settled currents and the same inputs is about 17 MHz (trim bench). Its period changes when the bypass lets go, which is why the intact cell's start time is 10.25 us.

The startup bench judges only that the periods are steady, so cco_startup is met while the centre current is wrong. The loop and calibration decks start from the operating point and do not see it. Still open: the bypass must hold until ib has settled (from the logic, a count of clocks after reset, or a faster charge of the gate), and the startup bench must also check each CCO's frequency against its settled value. It is listed in signoff/pending as startup_centre_settling.
