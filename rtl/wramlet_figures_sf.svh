// ============================================================================
// wramlet_figures_sf.svh  timed model figures of corner sf
// ============================================================================
// Written by scripts/model_check.py from its block runs at sf (fast mode at 1.08 V, low-power mode and standby at 0.95 V, 0 C);
// make model-figures copies it here. Do not edit.

// ---------------------------------------------------------------- fast mode, ns
localparam real SF_CK_TO_WLEN_FAST_NS    = 0.6456;
localparam real SF_WLEN_TO_WL_FAST_NS    = 0.44661;
localparam real SF_WL_TO_DONE_FAST_NS    = 0.14439;
localparam real SF_DONE_TO_SAE_FAST_NS   = 0.14215;
localparam real SF_SENSE_LATCH_FAST_NS   = 0.93717;
localparam real SF_OUTPUT_DRIVER_FAST_NS = 0.172;

// ---------------------------------------------------------------- low-power mode, ns
localparam real SF_CK_TO_WLEN_LP_NS      = 0.90859;
localparam real SF_WLEN_TO_WL_LP_NS      = 0.64865;
localparam real SF_WL_TO_DONE_LP_NS      = 0.4483;
localparam real SF_DONE_TO_SAE_LP_NS     = 0.21155;
localparam real SF_SENSE_LATCH_LP_NS     = 1.3665;
localparam real SF_OUTPUT_DRIVER_LP_NS   = 0.25092;

// ---------------------------------------------------------------- energy of an access, pJ
localparam real SF_READ_ENERGY_FAST_PJ   = 2.2955;
localparam real SF_WRITE_ENERGY_FAST_PJ  = 1.1204;
localparam real SF_READ_ENERGY_LP_PJ     = 1.7607;
localparam real SF_WRITE_ENERGY_LP_PJ    = 0.86031;

// ---------------------------------------------------------------- standby current, uA
localparam real SF_STANDBY_UA            = 0.014048;
