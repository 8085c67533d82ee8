* Test input of tests/32_extsim.test: a zero-ohm resistor and a 1 fF
* capacitor that the test puts inside the extracted .subckt of dice_latch,
* hanging on Q.  Q's function is unchanged, but ngspice prints a warning
* line for the zero resistance ("Value of resistor ... is too small"),
* which check 7.3 does not know: the check must FAIL, naming the line.
RTEST_Z Q QTEST_Z 0
CTEST_Z QTEST_Z VSS 1f
