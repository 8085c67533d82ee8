* Test input of tests/32_extsim.test: a zero-ohm resistor in series with a
* 1 Mohm load across the supply, which the test puts inside the extracted
* .subckt of dice_latch.  The cell's function is unchanged (1.2 uA of
* load), but ngspice prints a warning line for the zero resistance
* ("Value of resistor ... is too small"), which check 7.3 does not know:
* the check must FAIL, naming the line.
RTEST_Z VDD VTEST_Z 0
RTEST_L VTEST_Z VSS 1e6
