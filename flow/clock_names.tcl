# The tree built on q[3] names its buffers and nets after the port bit. OpenRCX writes those names
# escaped and the SPEF reader then misses them, which leaves that tree without parasitics, so the
# brackets are replaced.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [regexp {^clk(buf|load|inv)} $name] && [regexp {[][]} $name] } {
    $inst rename [string map {[ _ ] _} $name]
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if { ([regexp {^clknet_} $name] || [regexp {_regs$} $name]) && [regexp {[][]} $name] } {
    $net rename [string map {[ _ ] _} $name]
  }
}
