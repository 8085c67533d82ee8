* Test input of tests/32_extsim.test: two 200 ohm resistors that the test
* puts inside the extracted .subckt of dice_latch, holding Q near half of
* VDD against the output inverter.  Every sample is then undecided and
* check 7.3 must FAIL.
RTEST_QH Q VDD 200
RTEST_QL Q VSS 200
