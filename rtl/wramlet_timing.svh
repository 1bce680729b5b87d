// ============================================================================
// wramlet_timing.svh  timed model figures of the selected corner
// ============================================================================
// Each corner's figures come from model_check's block runs at that corner
// (wramlet_figures_CORNER.svh, written by scripts/model_check.py).

parameter CORNER = "tt";

`include "wramlet_figures_tt.svh"
`include "wramlet_figures_ss.svh"
`include "wramlet_figures_ff.svh"
`include "wramlet_figures_sf.svh"
`include "wramlet_figures_fs.svh"

function automatic real by_corner(input real tt, input real ss, input real ff, input real sf, input real fs);
  case (CORNER)
    "ss":    return ss;
    "ff":    return ff;
    "sf":    return sf;
    "fs":    return fs;
    default: return tt;
  endcase
endfunction

// ---------------------------------------------------------------- fast mode
localparam real CK_TO_WLEN_FAST_NS    = by_corner(TT_CK_TO_WLEN_FAST_NS,    SS_CK_TO_WLEN_FAST_NS,    FF_CK_TO_WLEN_FAST_NS,    SF_CK_TO_WLEN_FAST_NS,    FS_CK_TO_WLEN_FAST_NS);
localparam real WLEN_TO_WL_FAST_NS    = by_corner(TT_WLEN_TO_WL_FAST_NS,    SS_WLEN_TO_WL_FAST_NS,    FF_WLEN_TO_WL_FAST_NS,    SF_WLEN_TO_WL_FAST_NS,    FS_WLEN_TO_WL_FAST_NS);
localparam real WL_TO_DONE_FAST_NS    = by_corner(TT_WL_TO_DONE_FAST_NS,    SS_WL_TO_DONE_FAST_NS,    FF_WL_TO_DONE_FAST_NS,    SF_WL_TO_DONE_FAST_NS,    FS_WL_TO_DONE_FAST_NS);
localparam real DONE_TO_SAE_FAST_NS   = by_corner(TT_DONE_TO_SAE_FAST_NS,   SS_DONE_TO_SAE_FAST_NS,   FF_DONE_TO_SAE_FAST_NS,   SF_DONE_TO_SAE_FAST_NS,   FS_DONE_TO_SAE_FAST_NS);
localparam real SENSE_LATCH_FAST_NS   = by_corner(TT_SENSE_LATCH_FAST_NS,   SS_SENSE_LATCH_FAST_NS,   FF_SENSE_LATCH_FAST_NS,   SF_SENSE_LATCH_FAST_NS,   FS_SENSE_LATCH_FAST_NS);
localparam real OUTPUT_DRIVER_FAST_NS = by_corner(TT_OUTPUT_DRIVER_FAST_NS, SS_OUTPUT_DRIVER_FAST_NS, FF_OUTPUT_DRIVER_FAST_NS, SF_OUTPUT_DRIVER_FAST_NS, FS_OUTPUT_DRIVER_FAST_NS);

// ---------------------------------------------------------------- low-power mode
localparam real CK_TO_WLEN_LP_NS      = by_corner(TT_CK_TO_WLEN_LP_NS,      SS_CK_TO_WLEN_LP_NS,      FF_CK_TO_WLEN_LP_NS,      SF_CK_TO_WLEN_LP_NS,      FS_CK_TO_WLEN_LP_NS);
localparam real WLEN_TO_WL_LP_NS      = by_corner(TT_WLEN_TO_WL_LP_NS,      SS_WLEN_TO_WL_LP_NS,      FF_WLEN_TO_WL_LP_NS,      SF_WLEN_TO_WL_LP_NS,      FS_WLEN_TO_WL_LP_NS);
localparam real WL_TO_DONE_LP_NS      = by_corner(TT_WL_TO_DONE_LP_NS,      SS_WL_TO_DONE_LP_NS,      FF_WL_TO_DONE_LP_NS,      SF_WL_TO_DONE_LP_NS,      FS_WL_TO_DONE_LP_NS);
localparam real DONE_TO_SAE_LP_NS     = by_corner(TT_DONE_TO_SAE_LP_NS,     SS_DONE_TO_SAE_LP_NS,     FF_DONE_TO_SAE_LP_NS,     SF_DONE_TO_SAE_LP_NS,     FS_DONE_TO_SAE_LP_NS);
localparam real SENSE_LATCH_LP_NS     = by_corner(TT_SENSE_LATCH_LP_NS,     SS_SENSE_LATCH_LP_NS,     FF_SENSE_LATCH_LP_NS,     SF_SENSE_LATCH_LP_NS,     FS_SENSE_LATCH_LP_NS);
localparam real OUTPUT_DRIVER_LP_NS   = by_corner(TT_OUTPUT_DRIVER_LP_NS,   SS_OUTPUT_DRIVER_LP_NS,   FF_OUTPUT_DRIVER_LP_NS,   SF_OUTPUT_DRIVER_LP_NS,   FS_OUTPUT_DRIVER_LP_NS);

// ---------------------------------------------------------------- energy and leakage
localparam real READ_ENERGY_FAST_PJ   = by_corner(TT_READ_ENERGY_FAST_PJ,   SS_READ_ENERGY_FAST_PJ,   FF_READ_ENERGY_FAST_PJ,   SF_READ_ENERGY_FAST_PJ,   FS_READ_ENERGY_FAST_PJ);
localparam real WRITE_ENERGY_FAST_PJ  = by_corner(TT_WRITE_ENERGY_FAST_PJ,  SS_WRITE_ENERGY_FAST_PJ,  FF_WRITE_ENERGY_FAST_PJ,  SF_WRITE_ENERGY_FAST_PJ,  FS_WRITE_ENERGY_FAST_PJ);
localparam real READ_ENERGY_LP_PJ     = by_corner(TT_READ_ENERGY_LP_PJ,     SS_READ_ENERGY_LP_PJ,     FF_READ_ENERGY_LP_PJ,     SF_READ_ENERGY_LP_PJ,     FS_READ_ENERGY_LP_PJ);
localparam real WRITE_ENERGY_LP_PJ    = by_corner(TT_WRITE_ENERGY_LP_PJ,    SS_WRITE_ENERGY_LP_PJ,    FF_WRITE_ENERGY_LP_PJ,    SF_WRITE_ENERGY_LP_PJ,    FS_WRITE_ENERGY_LP_PJ);
localparam real STANDBY_UA            = by_corner(TT_STANDBY_UA,            SS_STANDBY_UA,            FF_STANDBY_UA,            SF_STANDBY_UA,            FS_STANDBY_UA);
