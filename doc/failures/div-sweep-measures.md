# Divider sweep printed no pass figure

The divider sweep never printed div_ok, div_fail_count or div_ratio_err_max, because ngspice reads `<` in a control line as a redirection and because each tran starts a new plot in which the ratios of the earlier frequencies are not defined. The comparisons now use `lt`, and each frequency's error and pass flag are carried to the end as control variables, so a failed measure leaves its variable unset and the worst case unprinted instead of computed from the remaining frequencies.
