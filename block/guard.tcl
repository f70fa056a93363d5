# Kit buffers must not join a high net, so every shifter output is kept
# as the netlist draws it through resizing, timing repair and CTS.
foreach inst [[ord::get_db_block] getInsts] {
  if {![string match MOLT_* [[$inst getMaster] getName]]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL" && [$iterm isOutputSignal]} {
      set_dont_touch [get_nets [$net getName]]
    }
  }
}
