# The stock flow recreates clk_raw with its default waveform after global route, so the
# constraints are read again to restore the 400 ns low phase.
set ::clock_tree_built 1
source $::env(WAKE_SDC)
