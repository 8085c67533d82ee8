* Re-simulation bench of one Liberty arc of dice_latch: E -> Q cell_rise
* (check 7.6, eslice specification, section 7).  This deck is written for
* the check alone and shares no code with the characterizer.
*
* The edge at pin E comes from a real driver, not from a source: an ideal
* step into an inverter as wide as the second one (at least 1 um NMOS),
* then the second inverter (NMOS wdrv, PMOS 1.5 x wdrv, L = 0.13 um),
* loaded by the cell and by a fixed 30 fF at the pin.  The check sets wdrv
* so that the 20 % to 80 % rise at pin E equals the table's input
* transition index; the fixed capacitance lets a driver no narrower than
* the kit's least width reach the slower indices.
*
* The point is the largest load of the tables and the middle input
* transition: there the delays of Q rising and Q falling after E in the
* committed Liberty (views/lib) differ by more than the 5 % limit at typ
* and at slow, so a table with rise and fall swapped fails the check at
* both corners; tests/76_figures.test fig-1.1 reads the committed tables
* of dice_latch and reg1x2 at this point and fails when they do not.  The
* fastest index, 0.0186 ns, is not used: this driver stage does not make
* that slew at slow (fig-1.2 runs the check's width search for it on the
* extracted dice_latch at mos_ss 1.08 V 125 C and expects it to fail).
*
* Thresholds as in section 9 of the specification: delay from 50 % of E
* to 50 % of Q, slew from 20 % to 80 %.
*
* Sequence: E high from t = 0 with D low (writes 0); E falls at 0.2 ns;
* D rises at 1.5 ns; the measured E rise starts at 2.5 ns and opens the
* latch, so Q rises.
*
* Lines read by the check:
* arc: pin Q related_pin E timing_type rising_edge table cell_rise
* point: input_transition 0.3294 total_output_net_capacitance 0.108
* pins: D=d E=e Q=q VDD=vdd VSS=0
* Fields filled by the check: MODEL TEMP VDD NETLIST WDRV CLOAD XDUT
.lib cornerMOSlv.lib @MODEL@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ wdrv=@WDRV@ cload=@CLOAD@
VVDD vdd 0 {vdd}

* driver of E: step, inverter, sized inverter, fixed pin load
VIN ein 0 PWL(0 {vdd} 0.2n {vdd} 0.205n 0 2.5n 0 2.505n {vdd})
XN1 eb ein 0 0 sg13_lv_nmos w={max(wdrv,1u)} l=0.13u
XP1 eb ein vdd vdd sg13_lv_pmos w={1.5*max(wdrv,1u)} l=0.13u
XN2 e eb 0 0 sg13_lv_nmos w={wdrv} l=0.13u
XP2 e eb vdd vdd sg13_lv_pmos w={1.5*wdrv} l=0.13u
CEXT e 0 30f

* data: low while E is high first, high before the measured edge
VD d 0 PWL(0 0 1.5n 0 1.53n {vdd})

@XDUT@
CL q 0 {cload}

.tran 1p 6n 0 5p
.meas tran slew  TRIG v(e) VAL='0.2*vdd' RISE=1 TD=2.4n TARG v(e) VAL='0.8*vdd' RISE=1 TD=2.4n
.meas tran delay TRIG v(e) VAL='0.5*vdd' RISE=1 TD=2.4n TARG v(q) VAL='0.5*vdd' RISE=1 TD=2.4n
.meas tran ebefore FIND v(e) AT=2.4n
.meas tran qbefore FIND v(q) AT=2.4n
.meas tran eafter  FIND v(e) AT=5.98n
.meas tran qafter  FIND v(q) AT=5.98n
.end
