# ============================================================================
# cts.tcl  clock tree settings ahead of the tree builder
# ============================================================================

# The tree builder follows CK through the reset gate of the cycle flag and
# would rebuffer reset_n, which is a self-timed pulse and no clock.
set_cts_config -skip_nets {fin_start reset_n}
