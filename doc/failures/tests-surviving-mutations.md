# Three one-line slips passed the unit tests

Three single-line changes to the measurement and model code left every test passing. Averaging `cycle_mean` over one cycle fewer moved the result by half a cycle of the ramp, 0.17 mV in the old test, which its 0.2 mV tolerance accepted. Reading the charge curve on the wrong side when feedback leads changed nothing, because the only curves in the tests were either ideal or offset by a constant, both the same on either side. Halving the folded divider noise was compared with `np.allclose` and its default absolute tolerance of 1e-8, more than 10^7 times the 4e-16 values compared. Five other comparisons of femtocoulomb and noise-density values could not fail under pytest.approx's default absolute tolerance of 1e-12, and six of picosecond-sized values accepted an error of 10 to 50%.

The tests now average a 17 mV-per-cycle ramp with a 1 µV tolerance, run negative and positive steps against a charge curve twice as steep on one side and compare the result with a pump whose current on that side is doubled, and compare every small value in its own unit or with no absolute tolerance. Fifteen single-line changes to those functions were applied one at a time and each failed at least one test.
