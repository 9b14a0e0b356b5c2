Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix.

Controller outputs stuck unknown in ngspice
-------------------------------------------

The first transistor-level conversion gave no EOC pulse, and every controller output stayed at the bridge's low level. The controller's reset synchroniser is asynchronous in assertion, and d_cosim starts the Icarus model with RST_N already low, so no falling edge ever reached the synchroniser and its flops stayed unknown. Every bench now starts RST_N high and pulls it low at 3 ns, as a power-on reset would, before releasing it. The controller itself was not changed.
