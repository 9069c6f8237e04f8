Design failures
===============

Each entry is a failure met while building the blocks and the loop, with its cause and its fix.

Floating body in a ring prototype
  A first ring prototype tied its pmos bodies to a node that was not a port of the inverter
  subcircuit, so the operating point was singular. Bodies of pmos devices on the virtual supply
  are now tied to that rail.

Bank capacitors barely switched
  nmos gate capacitors with their channel tied to a low line only invert above about 0.25 V, and
  the ring swings from 0 to about 0.45 V, so eight bands spanned only 1.25 to 1. The bank now uses
  pmos gate capacitors whose channel line is driven high to switch them on, which stay inverted
  over most of the swing.

DAC span shrank at ss
  With resistor-defined cells from vdd, the DAC span fell from 1.26 at tt to 1.18 at ss, below
  the band step, because the headroom above the virtual supply shrinks with the supply. The cells
  were made 33% stronger and the bank's step reduced to about 1.16, which keeps adjacent bands
  overlapping by more than 30% at tt, ss and ff in the ring sweep.

Injection far too strong
  Minimum-length injection switches of one fin gave a single-pulse phase response of 27 degrees
  peak to peak at 5 GHz, a lock range near 390 MHz against the 55 to 65 MHz aimed for. A channel
  length of 168 nm brought it to 7.8 degrees (about 110 MHz), and the switches are now 280 nm
  long.

Preset codes lost before the first injection pulse
  The release latch samples run at every injection pulse, and the logic's outputs are only
  defined once d_cosim has evaluated. The loop bench therefore pulses rst_n at 2 ps, and the logic
  takes its preset codes and run as reset values, which are parameters of the logic.

vlnggen drops quotes
  Verilator parameter overrides given as sized literals (9'd270) reached Verilator without their
  quotes and failed to parse. The d_cosim wrapper takes integer parameters and sizes them itself.

vlnggen output name and silent failure
  vlnggen names its library after the first .v argument and exits 0 when Verilator fails, so with
  .sv sources it wrote a hidden file .so. The build renames the output and fails when it is
  missing.

Wide d_cosim vectors
  The Verilator shim maps each bit with a shift of an int, so a vector over 32 bits maps the wrong
  bits. The wrapper splits its outputs into two vectors of 29 and 30 bits.

Missing logic library passes silently
  With the library missing, ngspice prints that d_cosim failed to load it, runs with every output
  at 0 and exits 0. The batch runner fails on that message.

Icarus reset check saw no edge
  With rst_n at 0 from time 0 there is no negedge, so the asynchronous reset never fired and the
  outputs read X. The reset test drives rst_n from X to 0, a real power-up edge.

Operating point of the whole loop
  The operating point of the full analog top with the logic failed through gmin and source
  stepping. The loop run starts with uic from preset voltages on the ring, its supply and the
  receiver's self-bias nodes, as the loop is specified to start from preset codes and voltages.

Loop aborts after a few ns
  The first transistor loop runs at tt stop between 3.9 and 5.6 ns with "timestep too small" and
  a step of 5e-24 s, with trap or gear and with or without the logic. The cause is still open and
  the row lock_typical stays pending.
