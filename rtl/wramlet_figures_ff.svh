// ============================================================================
// wramlet_figures_ff.svh  timed model figures of corner ff
// ============================================================================
// Written by scripts/model_check.py from its block runs at ff (fast mode at 1.32 V, low-power mode and standby at 1.05 V, 85 C);
// make model-figures copies it here. Do not edit.

// ---------------------------------------------------------------- fast mode, ns
localparam real FF_CK_TO_WLEN_FAST_NS    = 0.37285;
localparam real FF_WLEN_TO_WL_FAST_NS    = 0.25186;
localparam real FF_WL_TO_DONE_FAST_NS    = 0.08284;
localparam real FF_DONE_TO_SAE_FAST_NS   = 0.0756;
localparam real FF_SENSE_LATCH_FAST_NS   = 0.53235;
localparam real FF_OUTPUT_DRIVER_FAST_NS = 0.09163;

// ---------------------------------------------------------------- low-power mode, ns
localparam real FF_CK_TO_WLEN_LP_NS      = 0.54891;
localparam real FF_WLEN_TO_WL_LP_NS      = 0.37894;
localparam real FF_WL_TO_DONE_LP_NS      = 0.24943;
localparam real FF_DONE_TO_SAE_LP_NS     = 0.11643;
localparam real FF_SENSE_LATCH_LP_NS     = 0.80078;
localparam real FF_OUTPUT_DRIVER_LP_NS   = 0.13839;

// ---------------------------------------------------------------- energy of an access, pJ
localparam real FF_READ_ENERGY_FAST_PJ   = 3.621;
localparam real FF_WRITE_ENERGY_FAST_PJ  = 1.7994;
localparam real FF_READ_ENERGY_LP_PJ     = 2.302;
localparam real FF_WRITE_ENERGY_LP_PJ    = 1.1462;

// ---------------------------------------------------------------- standby current, uA
localparam real FF_STANDBY_UA            = 1.669;
