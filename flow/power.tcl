read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

source $::env(ACTIVITY)
report_power -digits 4
