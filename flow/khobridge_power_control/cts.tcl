# The clock reaches four flops and the clock gate within a few micrometres, and the tree that
# TritonCTS builds for them is six buffers, which would leak through SLEEP. The net is left as
# placed and routed, and its slew and skew are timed with the rest after routing.
set_cts_config -skip_nets {clk}
