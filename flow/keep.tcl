# ============================================================================
# keep.tcl  dont_touch on the sequencer's hand-placed gates
# ============================================================================

# The address and read flops are left free, because the clock tree must
# reconnect their clock pins. No other cell of the kit matches them. The
# mutex's end request gate takes CK as well and is left free for the same
# reason.
set kept_patterns {
  {^le_delay$}
  {^act_delay$}
  {^le_request$}
  {^fin_gate$}
  {^flag_clear$}
  {^fin_inverter$}
  {^wlen_buffer$}
  {^wren_buffer$}
  {^sense_buffer$}
  {^le_buffer$}
  {^pchb_buffer$}
}

set instances [[ord::get_db_block] getInsts]

foreach pattern $kept_patterns {
  set matched 0
  foreach instance $instances {
    set name [$instance getName]
    if { [regexp $pattern [string map {\\ {}} $name]] } {
      $instance setDoNotTouch 1
      puts "dont_touch $name ([[$instance getMaster] getName])"
      incr matched
    }
  }
  if { $matched == 0 } {
    error "no instance matches kept cell $pattern"
  }
}
