# The stock flow's reference-SDC step after global routing recreates each clock with its period
# alone, which drops the waveform. The constraints are read again so that detailed routing and the
# final report time CLK with its published high time.
source $::env(HL_SDC)
set_propagated_clock [all_clocks]
