// ============================================================================
// wramlet_timing.svh  default stage delays, energy and leakage
// ============================================================================
// Stage delays are from `signoff sim signoff/wramlet.toml model_check --corner tt`
// (block runs at tt, 27 C, fast mode at 1.2 V, low-power mode at 1.0 V,
// extracted column slice). model_check writes the same names for each corner
// it runs.

// ---------------------------------------------------------------- fast mode
parameter real CK_TO_WLEN_FAST_NS    = 0.5238;
parameter real WLEN_TO_WL_FAST_NS    = 0.3505;
parameter real WL_TO_DONE_FAST_NS    = 0.1173;
parameter real DONE_TO_SAE_FAST_NS   = 0.1101;
parameter real SENSE_LATCH_FAST_NS   = 0.7453;
parameter real OUTPUT_DRIVER_FAST_NS = 0.1288;

// ---------------------------------------------------------------- low-power mode
parameter real CK_TO_WLEN_LP_NS      = 0.7923;
parameter real WLEN_TO_WL_LP_NS      = 0.5444;
parameter real WL_TO_DONE_LP_NS      = 0.3638;
parameter real DONE_TO_SAE_LP_NS     = 0.1753;
parameter real SENSE_LATCH_LP_NS     = 1.1610;
parameter real OUTPUT_DRIVER_LP_NS   = 0.2026;

// ---------------------------------------------------------------- energy and leakage
// Fast-mode energies are those of `signoff sim signoff/wramlet.toml active
// --corner tt` (1.2 V, extracted column) on commit ef3883a. No low-power energy run
// exists, so those two are the fast figures scaled by (1.0 V / 1.2 V)^2, an
// estimate. Standby runs from the low-power supply in either mode, so both
// leakage figures are the standby bench's at ff, 85 C, 1.05 V in a run of
// `signoff sim signoff/wramlet.toml standby --corner ff` on commit 52e3922.
parameter real READ_ENERGY_FAST_PJ   = 2.96;
parameter real WRITE_ENERGY_FAST_PJ  = 1.61;
parameter real READ_ENERGY_LP_PJ     = 2.06;
parameter real WRITE_ENERGY_LP_PJ    = 1.12;
parameter real STANDBY_FAST_UA       = 1.62;
parameter real STANDBY_LP_UA         = 1.62;
