# Final timing reports of thetasf_sar at each of the flow's corners (POST_FINAL_REPORT_TCL):
# run in the final report's session, after the routed wires are extracted and read (SPEF),
# with the final SDC (6_1_fill.sdc) and its derates applied. One file a corner:
# REPORTS_DIR/6_final_timing_CORNER.rpt, the worst path of each path group, setup (max)
# then hold (min). Then the logic's power after done at each corner, track low and track high
# (below).
foreach corner $::env(CORNERS) {
  set rpt $::env(REPORTS_DIR)/6_final_timing_${corner}.rpt
  puts "Final timing report at corner $corner: $rpt"
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    -fields {slew cap} -digits 4 > $rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -fields {slew cap} -digits 4 >> $rpt
}

# The logic's own power after done (the datasheet; design review R18 (d); issue 13's track
# mode). After done the state does not move again until en falls, unless track is high; only the
# clock runs, at the SDC's 1 MHz, and the two clock gates (sg13g2_lgcp_1: u_cg_state for the
# search and update state, u_cg_period for the period domain) decide which flops see it. Two
# reports a corner, each a header (the corner, its supply: the nom_voltage of the corner's first
# Liberty file, and the activity) and the report_power table in watts:
#   REPORTS_DIR/6_final_power_idle_CORNER.rpt   track low after done: the inputs static (en
#     high, track low, cmp at either level), every register output static at its value in that
#     state (the table below: a calibrated logic at rest, code 64), the clock from its definition
#     (two transitions a period). The gates' enables follow from the registers (propagated), so
#     the figure shows what the gates do: neither opens, and no flop is clocked (the ripple
#     prescaler's later stages are clocked by the stage outputs before them, static at 0 here,
#     as their generated clocks' pins take the activity of the pins that drive them).
#   REPORTS_DIR/6_final_power_track_CORNER.rpt  track high after done, an estimate of the
#     average: track static high; the period domain clocked on every edge (u_cg_period's enable
#     held high): track's synchroniser (trk_meta, trk_sync) static high, prun high but for the
#     one edge a period at an update's start (2 transitions a period), and the ripple
#     prescaler counting down (its stage outputs at their transitions and duty over one period
#     of the count, worked out below: stage k about 2^-k transitions a clock; the output of
#     each stage is the clock of the next, so stage k+1 is clocked 2^-(k+1) times a clock);
#     an update every TPER = 4000 clocks, each the longest (both trials: the steady case),
#     so u_cg_state's enable is high on UPD_EDGES = 113 of every 4000 edges (its start edge and
#     the 112 after); the update's own registers at their average activities over a period (upd,
#     en_cal, half: 2 transitions; strobe: 2 pulses; u[k]: 112 / 2^k transitions; code[0]: h+1
#     and back, code 64). The enables are set on the gates' GATE pins, since the registers'
#     activities alone, taken as independent, would make the gates' logic see states that the
#     logic never reaches.
# Set last: no report above reads these activities.
set ::THETASF_TPER 4000
set ::THETASF_UPD_EDGES 113
# A calibrated logic at rest after done (rtl/thetasf_sar.sv's header): every register's value.
# pq: the ripple prescaler's stages (pq0 is its bit 0, g_pre[K].q its bit K).
set ::thetasf_rest [dict create en_meta 1 en_sync 1 t 272 code 64 done 1 en_cal 0 strobe 0 \
                    upd 0 u 0 rail 0 half 1 trk_meta 0 trk_sync 0 prun 0 pq 0]

# The prescaler over one period of TPER edges with track high (rtl/thetasf_sar.sv's header):
# the edge that starts an update (prun low, the stages cleared to 0), the edge after it (prun
# high again, the stages still 0), then one count an edge, the stages (a down counter) at
# -n mod 2^NW after count n, n = 1 .. TPER-2, and back to 0 on the next start. For each bit:
# its transitions over the period (the clear included) and the edges it spends high.
proc thetasf_prescaler_period {tper} {
  set nw 0
  while {(1 << $nw) < $tper - 1} { incr nw }
  set mask [expr {(1 << $nw) - 1}]
  set seq [list 0 0]
  for {set n 1} {$n <= $tper - 2} {incr n} { lappend seq [expr {(-$n) & $mask}] }
  set stats [dict create]
  for {set k 0} {$k < $nw} {incr k} {
    set tr 0
    set high 0
    set prev [expr {([lindex $seq end] >> $k) & 1}]
    foreach v $seq {
      set b [expr {($v >> $k) & 1}]
      if {$b != $prev} { incr tr }
      incr high $b
      set prev $b
    }
    dict set stats $k [list [expr {double($tr) / $tper}] [expr {double($high) / $tper}]]
  }
  return $stats
}
set ::thetasf_pq_track [thetasf_prescaler_period $::THETASF_TPER]

# Set every register's output pin to (activity, duty) from proc `act`, called with the
# register's name, bit and value at rest; a register not in the table is an error (so that none
# is left at a default). The kit's flop (sg13g2_dfrbpq) has a reset and no set: a register
# that resets to 1 (yosys names it ..$_DFF_PN1_ or ..$_DFFE_PN1P_: code[6]) is that flop with
# its data inverted on both sides, so its output pin holds the complement (a gate-level run of
# the final netlist on the kit's cell models showed code[6]'s flop at 0 with code 64).
proc thetasf_set_registers {act} {
  global thetasf_rest
  foreach cell [all_registers -cells] {
    set name [get_full_name $cell]
    set ref [get_property $cell ref_name]
    if {![string match sg13g2_dfrbp* $ref]} {
      error "register $name: cell $ref, not the kit's reset flop sg13g2_dfrbp*: its output's polarity is not known here"
    }
    set inv [regexp {\$_DFFE?_[PN][PN]1} $name]
    if {[regexp {^\\?pq0\$} $name]} {
      set reg pq
      set bit 0
    } elseif {[regexp {^\\?g_pre\\?\[([0-9]+)\\?\]\.q\$} $name -> bit]} {
      set reg pq
    } elseif {![regexp {^\\?([A-Za-z_]+)(?:\\?\[([0-9]+)\\?\])?\$} $name -> reg bit]} {
      error "register $name: no register name and bit read from it"
    }
    if {$bit eq ""} { set bit 0 }
    if {![dict exists $thetasf_rest $reg]} {
      error "register $name ($reg): not in the table of the logic's state after done"
    }
    set ad [$act $reg $bit [expr {([dict get $thetasf_rest $reg] >> $bit) & 1}]]
    set n 0
    foreach pin [get_pins -of_objects $cell] {
      if {[get_property $pin direction] eq "output"} {
        set duty [lindex $ad 1]
        if {$inv} { set duty [expr {1.0 - $duty}] }
        set_power_activity -pins $pin -activity [lindex $ad 0] -duty $duty
        incr n
      }
    }
    if {$n != 1} { error "register $name: $n output pins" }
  }
}

# track low: every register static at its value at rest
proc thetasf_rest_activity {reg bit value} {
  return [list 0 $value]
}
# track high: the averages over one period (header above)
proc thetasf_track_activity {reg bit value} {
  global THETASF_TPER THETASF_UPD_EDGES
  set per $THETASF_TPER
  set f [expr {double($THETASF_UPD_EDGES - 1) / $per}]
  switch -- $reg {
    trk_meta - trk_sync { return [list 0 1] }
    prun { return [list [expr {2.0 / $per}] [expr {1.0 - 1.0 / $per}]] }
    pq {
      global thetasf_pq_track
      if {![dict exists $thetasf_pq_track $bit]} { error "prescaler stage $bit: beyond its width" }
      return [dict get $thetasf_pq_track $bit]
    }
    upd - en_cal { return [list [expr {2.0 / $per}] $f] }
    half { return [list [expr {2.0 / $per}] [expr {1.0 - $f}]] }
    strobe { return [list [expr {4.0 / $per}] [expr {2.0 / $per}]] }
    u { return [list [expr {($THETASF_UPD_EDGES - 1) * pow(2.0, -$bit) / $per}] [expr {$f / 2.0}]] }
    code {
      if {$bit == 0} { return [list [expr {2.0 / $per}] [expr {32.0 / $per}]] }
      return [list 0 $value]
    }
    default { return [list 0 $value] }
  }
}

proc thetasf_power_report {kind what} {
  foreach corner $::env(CORNERS) {
    set lib [lindex $::env([string toupper $corner]_LIB_FILES) 0]
    set fh [open $lib r]
    set head [read $fh 65536]
    close $fh
    if {![regexp {nom_voltage\s*:\s*([0-9.]+)\s*;} $head -> volts]} {
      error "no nom_voltage in the first 64 kB of $lib"
    }
    set rpt $::env(REPORTS_DIR)/6_final_power_${kind}_${corner}.rpt
    puts "Power report ($what) at corner $corner: $rpt"
    set fh [open $rpt w]
    puts $fh "Corner: $corner"
    puts $fh "Supply: $volts V (nom_voltage of [file tail $lib])"
    puts $fh "Activity: $what"
    close $fh
    report_power -corner $corner -digits 6 >> $rpt
  }
}

# 1. track low after done
set_power_activity -input_ports [get_ports en] -activity 0 -duty 1
set_power_activity -input_ports [get_ports track] -activity 0 -duty 0
set_power_activity -input_ports [get_ports cmp] -activity 0 -duty 0.5
thetasf_set_registers thetasf_rest_activity
thetasf_power_report idle "inputs static (track low), register outputs static at the state after done, clk from its SDC definition"

# 2. track high after done: an update every 4000 clocks
set_power_activity -input_ports [get_ports track] -activity 0 -duty 1
thetasf_set_registers thetasf_track_activity
set_power_activity -pins [get_pins u_cg_period/GATE] -activity 0 -duty 1
set_power_activity -pins [get_pins u_cg_state/GATE] -activity [expr {2.0 / $::THETASF_TPER}] \
  -duty [expr {double($::THETASF_UPD_EDGES) / $::THETASF_TPER}]
thetasf_power_report track "track high (an update of $::THETASF_UPD_EDGES gated-clock edges every $::THETASF_TPER clocks, averaged), en static, clk from its SDC definition"
