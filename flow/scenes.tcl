# Each Liberty corner in a mode of its own, for every step of the flow. A clock's period belongs to a
# mode's constraints in OpenSTA, so ORFS's CORNERS, which puts both Liberty corners in one mode, would
# time ck4 at one period at both. Here flow/ctrl.sdc is read once per corner of UNARING_CORNERS, with
# ::liberty_corner naming it, into a mode named after the corner, and a scene joins each mode to its
# corner's Liberty: every repair of the flow (floorplan, placement, after the clock tree, after global
# routing) sees ck4 and FB at each corner's own clamp, as flow/bench.py's one-corner sessions do.
#
# ORFS sources this file as LAYER_PARASITICS_FILE at the end of each step's load_design, after it has
# read the typical Liberty and its own copy of the constraints into the default mode and scene (CORNERS
# is unset); the estimator sizes its tables of layer RC at the first set_layer_rc (a later scene made
# it stop on an assertion in setLayerRC), so the scenes are made before the platform's setRC.tcl, which
# this file sources last. The first mode made here
# replaces the default mode, and the first scene the default scene.
#
# The clock tree is built when ORFS's own copy of the constraints propagates the clocks (its copy from
# the clock tree step on): the port budgets then take their reference pins (signoff's sdc.tcl).
# flow/post_cts.tcl sources this file again, with the tree just built, into the same modes.
if {![info exists ::clock_tree_built]} {
  set ::clock_tree_built [[sta::find_clock ck4] is_propagated]
}
# OpenSTA of this OpenROAD, as seen here: set_mode makes a mode and moves the default scene into it,
# but does not return to a mode that exists (read_sdc -mode neither); the command mode is the mode of
# the command scene, which set_scene cannot set (it calls a missing set_scene_cmd), sta::set_cmd_scene
# can; a mode made after a scene has been defined leaves that scene timed with the new mode's
# constraints. So the modes are made first, then a scene for each, and then each corner's constraints
# are read with its scene as the command scene. The port budgets need the scene in place to find the
# clock's mean arrival (without it at_mean_arrival finds no register and gives no reference pin). The
# corners' Liberty was read before the design (flow/corners.tcl).
foreach corner $::env(UNARING_CORNERS) {
  set_mode $corner
}
foreach corner $::env(UNARING_CORNERS) {
  set lib [file rootname [file tail $::env([string toupper $corner]_LIB_FILES)]]
  if {[llength [get_libs -quiet $lib]] == 0} {
    error "flow/scenes.tcl: the $corner corner's Liberty $lib was not read before the design (flow/corners.tcl)"
  }
  if {[llength [get_scenes -modes $corner $corner]] == 0} {
    define_scene $corner -mode $corner -liberty $lib
  }
}
# signoff's sdc.tcl records, for the session, each port that has an input delay with a reference pin
# and refuses to replace one (OpenSTA crashes some time after), keyed by the clock object; each mode
# has clock objects and input delays of its own, so the record is kept per mode here.
foreach corner $::env(UNARING_CORNERS) {
  sta::set_cmd_scene [sta::find_scene $corner]
  if {[sta::cmd_mode_name] ne $corner} {
    error "flow/scenes.tcl: the command mode is [sta::cmd_mode_name] with the scene $corner"
  }
  if {[info exists ::clock_arrival::referenced]} {
    set ::clock_arrival::referenced \
      [expr {[info exists ::referenced_by_mode($corner)] ? $::referenced_by_mode($corner) : {}}]
  }
  set ::liberty_corner $corner
  read_sdc $::env(UNARING_SDC)
  unset ::liberty_corner
  set ::referenced_by_mode($corner) $::clock_arrival::referenced
}
# ORFS's own commands after this (set_propagated_clock, set_dont_use) act on the command mode: the
# first corner's. The constraints already propagate the clocks in every mode once the tree is built.
sta::set_cmd_scene [sta::find_scene [lindex $::env(UNARING_CORNERS) 0]]
source $::env(PLATFORM_DIR)/setRC.tcl
