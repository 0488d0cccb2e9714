# Clock tree names without brackets
#
# The clock tree builder names its buffers and nets after the clock net, pins_in[0],
# with bare brackets. write_spef escapes them and read_spef then finds none of those
# pins, so the final timing would miss the clock tree's wiring. We rename them.

set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
  set name [$object getName]
  if {[string match clk* $name] && [regexp {[][]} $name]} {
    $object rename [string map {[ _ ] {}} $name]
  }
}
