# Port budgets after the clock tree

# Read the constraints again on the built tree, so the port budgets count from the registers' mean clock arrival
# before any timing repair.
set ::clock_tree_built 1
read_sdc [file join [file dirname [info script]] constraint.sdc]
