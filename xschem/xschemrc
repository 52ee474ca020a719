# Papavol's xschem set-up: the SKY130 kit's own xschemrc, then this folder for the project's cells.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
