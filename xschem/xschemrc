# symbols of this folder after the default library
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
