# Supply pins are vpwr and vgnd

The first whole-core run came up with every gate swinging to about 1 V. The
expanded netlist showed the supply node of every device as `{vdd}`, a node of
its own that nothing drove.

Cause: in HSPICE compatibility mode ngspice substitutes a parameter for a node
of the same name when the node is passed through a subcircuit call whose line
is long (here, more than about 100 ports). Every sign-off deck defines the
parameter `vdd`, and rf_core, rf_array and rf_control have long port lists.

Fix: the supply nodes are named `vpwr` and `vgnd` everywhere, as in the kit's
cells, and no node shares its name with a deck parameter. The macro pins are
therefore vpwr and vgnd rather than vdd and vss.
