* run at tt, 1.2 V, 27 C
.include cells.spice
.model hc_sequencer_rtl d_cosim simulation="ivlng" sim_args=["./cosim1"] delay=1p
.end
