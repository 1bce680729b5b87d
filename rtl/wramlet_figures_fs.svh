// ============================================================================
// wramlet_figures_fs.svh  timed model figures of corner fs
// ============================================================================
// Written by scripts/model_check.py from its block runs at fs (fast mode at 1.08 V, low-power mode and standby at 0.95 V, 85 C);
// make model-figures copies it here. Do not edit.

// ---------------------------------------------------------------- fast mode, ns
localparam real FS_CK_TO_WLEN_FAST_NS    = 0.66733;
localparam real FS_WLEN_TO_WL_FAST_NS    = 0.44829;
localparam real FS_WL_TO_DONE_FAST_NS    = 0.15245;
localparam real FS_DONE_TO_SAE_FAST_NS   = 0.14106;
localparam real FS_SENSE_LATCH_FAST_NS   = 0.95232;
localparam real FS_OUTPUT_DRIVER_FAST_NS = 0.15748;

// ---------------------------------------------------------------- low-power mode, ns
localparam real FS_CK_TO_WLEN_LP_NS      = 0.89689;
localparam real FS_WLEN_TO_WL_LP_NS      = 0.60717;
localparam real FS_WL_TO_DONE_LP_NS      = 0.40193;
localparam real FS_DONE_TO_SAE_LP_NS     = 0.19595;
localparam real FS_SENSE_LATCH_LP_NS     = 1.299;
localparam real FS_OUTPUT_DRIVER_LP_NS   = 0.21403;

// ---------------------------------------------------------------- energy of an access, pJ
localparam real FS_READ_ENERGY_FAST_PJ   = 2.3289;
localparam real FS_WRITE_ENERGY_FAST_PJ  = 1.1889;
localparam real FS_READ_ENERGY_LP_PJ     = 1.8124;
localparam real FS_WRITE_ENERGY_LP_PJ    = 0.92258;

// ---------------------------------------------------------------- standby current, uA
localparam real FS_STANDBY_UA            = 0.31926;
