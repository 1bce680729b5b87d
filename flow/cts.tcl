# ============================================================================
# cts.tcl  clock tree settings ahead of the tree builder
# ============================================================================

# The tree builder follows CK through the reset gate of the cycle flag and
# the mutex's end request, and would rebuffer reset_n and END_REQUEST,
# which are no clocks.
set_cts_config -skip_nets {fin_start reset_n END_REQUEST}
