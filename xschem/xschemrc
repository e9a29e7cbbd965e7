set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set top_subckt 1
set undo_type memory
