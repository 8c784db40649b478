# Hold the generated adder as written

# keep every datapath instance, so that no stage carry buffer or restoring pair is removed or resized;
# leave the registers free, because the resizer must buffer the reset and clock nets at their pins
set datapath [get_cells -filter "ref_name != sp_dfrbp4_1" *]
set_dont_touch $datapath
puts "\[sprig\] dont_touch on [llength $datapath] datapath instances"
