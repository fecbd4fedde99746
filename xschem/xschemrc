# emejit xschem set-up: the kit's symbols, then this folder's own cells and symbols.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
