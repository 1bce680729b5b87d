// ============================================================================
// wramlet_figures_ss.svh  timed model figures of corner ss
// ============================================================================
// Written by scripts/model_check.py from its block runs at ss (fast mode at 1.08 V, low-power mode and standby at 0.95 V, 0 C);
// make model-figures copies it here. Do not edit.

// ---------------------------------------------------------------- fast mode, ns
localparam real SS_CK_TO_WLEN_FAST_NS    = 0.82641;
localparam real SS_WLEN_TO_WL_FAST_NS    = 0.55948;
localparam real SS_WL_TO_DONE_FAST_NS    = 0.18722;
localparam real SS_DONE_TO_SAE_FAST_NS   = 0.18541;
localparam real SS_SENSE_LATCH_FAST_NS   = 1.1868;
localparam real SS_OUTPUT_DRIVER_FAST_NS = 0.2092;

// ---------------------------------------------------------------- low-power mode, ns
localparam real SS_CK_TO_WLEN_LP_NS      = 1.2244;
localparam real SS_WLEN_TO_WL_LP_NS      = 0.84995;
localparam real SS_WL_TO_DONE_LP_NS      = 0.58764;
localparam real SS_DONE_TO_SAE_LP_NS     = 0.28926;
localparam real SS_SENSE_LATCH_LP_NS     = 1.8166;
localparam real SS_OUTPUT_DRIVER_LP_NS   = 0.31821;

// ---------------------------------------------------------------- energy of an access, pJ
localparam real SS_READ_ENERGY_FAST_PJ   = 2.2563;
localparam real SS_WRITE_ENERGY_FAST_PJ  = 1.1183;
localparam real SS_READ_ENERGY_LP_PJ     = 1.732;
localparam real SS_WRITE_ENERGY_LP_PJ    = 0.89249;

// ---------------------------------------------------------------- standby current, uA
localparam real SS_STANDBY_UA            = 0.0013311;
