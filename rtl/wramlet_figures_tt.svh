// ============================================================================
// wramlet_figures_tt.svh  timed model figures of corner tt
// ============================================================================
// Written by scripts/model_check.py from its block runs at tt (fast mode at 1.2 V, low-power mode and standby at 1.0 V, 27 C);
// make model-figures copies it here. Do not edit.

// ---------------------------------------------------------------- fast mode, ns
localparam real TT_CK_TO_WLEN_FAST_NS    = 0.52286;
localparam real TT_WLEN_TO_WL_FAST_NS    = 0.34932;
localparam real TT_WL_TO_DONE_FAST_NS    = 0.11704;
localparam real TT_DONE_TO_SAE_FAST_NS   = 0.11046;
localparam real TT_SENSE_LATCH_FAST_NS   = 0.743;
localparam real TT_OUTPUT_DRIVER_FAST_NS = 0.12833;

// ---------------------------------------------------------------- low-power mode, ns
localparam real TT_CK_TO_WLEN_LP_NS      = 0.79094;
localparam real TT_WLEN_TO_WL_LP_NS      = 0.54237;
localparam real TT_WL_TO_DONE_LP_NS      = 0.36371;
localparam real TT_DONE_TO_SAE_LP_NS     = 0.17511;
localparam real TT_SENSE_LATCH_LP_NS     = 1.1537;
localparam real TT_OUTPUT_DRIVER_LP_NS   = 0.20253;

// ---------------------------------------------------------------- energy of an access, pJ
localparam real TT_READ_ENERGY_FAST_PJ   = 2.8756;
localparam real TT_WRITE_ENERGY_FAST_PJ  = 1.3962;
localparam real TT_READ_ENERGY_LP_PJ     = 1.9817;
localparam real TT_WRITE_ENERGY_LP_PJ    = 0.95651;

// ---------------------------------------------------------------- standby current, uA
localparam real TT_STANDBY_UA            = 0.024906;
