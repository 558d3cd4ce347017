# Routed delays for gate-level simulation

read_liberty $::env(SDF_LIBERTY)
read_db $::env(SDF_ODB)
read_sdc $::env(SDF_SDC)
read_spef $::env(SDF_SPEF)
set_propagated_clock [all_clocks]
write_sdf -divider . -include_typ $::env(SDF_OUT)
