# PRE_GLOBAL_PLACE_TCL hook: the deserialisers' words go to their registers with no port buffer.
#
# The block interface leaves 1.0 ns between the words' arrival and ck250's edge. In attempt 3 the
# port buffer (buf_2, 0.32 ns at the slow corner) and a repeater behind it took 0.58 ns of that
# (docs/notes/rtl-gearbox-port-capture.md). dont_touch keeps buffer_ports and the later repairs off
# these 16 nets; each drives the D pins of two enable flops in the gearbox.
set_dont_touch [get_nets {data8[*] err8[*]}]
