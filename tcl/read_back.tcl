# aproscal: read back what the project wrote (Liberty, netlist, SPEF, SDF) in
# a fresh OpenSTA; every warning counts against the files.
read_liberty {{liberty}}
read_verilog {{netlist}}
link_design {{top}}
read_spef {{spef}}
read_sdf {{sdf}}
report_checks -unconstrained -digits 6
