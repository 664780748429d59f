source layout/tp_core.tcl
load tp_core
gds write build/layout/tp_core_magic.gds
quit -noprompt
