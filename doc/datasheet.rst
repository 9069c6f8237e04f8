suwquad datasheet
=================

suwquad makes the I and Q clocks of one receive lane from the forwarded clock. A pulse slimmer
draws a short pulse from both edges of the forwarded clock, and the pulse train injection-locks a
two-stage pseudo-differential ring, current starved from a virtual supply. Eight bands of
switched FinFET gate capacitance and a 9-bit resistor-defined DAC into the virtual supply set the
ring's free-running frequency, and a bang-bang tracking filter in the logic keeps it on the
injection. Output inverter buffers carry the skew and duty trims.

Every figure names the run that made it and whether it comes from the schematic or the model.
Figures not measured yet are left out, and the rows of the specification that they serve stand
in ``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ckin_p, ckin_n
     - in
     - forwarded clock, 1.6 to 2.4 GHz, CML, 200 to 300 mVppd, AC coupled and terminated in
       100 ohm on die
   * - ip, in, qp, qn
     - out
     - quadrature clocks at 3.2 to 4.8 GHz, full swing, each into 10 fF
   * - ckl
     - out
     - logic clock, forwarded clock divided by 4
   * - rst_n
     - in
     - asynchronous reset, released synchronously in the logic
   * - standby
     - in
     - standby request (not built yet)
   * - locked, cal_fail, clock_lost
     - out
     - status (cal_fail and clock_lost are tied low until calibration and the watchdog are built)
   * - reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]
     - in, out
     - register port in the ckl domain
   * - vdd, vss
     - supply
     - 0.7 V within 5%

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Contents
   * - 0x0
     - control
     - 0
     - bit 0 start (run the ring and track from the preset codes), bit 1 tracking enable, bit 2
       pick edge (0 rising, 1 falling)
   * - 0x1
     - band
     - 4
     - band code [2:0], band 0 fastest
   * - 0x2, 0x3
     - dac
     - 256
     - preset DAC code [7:0] and [8]
   * - 0x4
     - zero
     - 32
     - sampler offset trim at the tracking zero [5:0]
   * - 0x5
     - zone
     - 10
     - dead-zone half width d in trim steps [3:0], about 3.5 degrees at 4.8 GHz
   * - 0x6
     - margin
     - 12
     - extra width w of the release zone while frozen [3:0]
   * - 0x7 to 0x9
     - skew, duty_i, duty_q
     - 16
     - output trims, offset binary [4:0]
   * - 0xc
     - status
     - read only
     - locked, cal_fail, clock_lost, frozen, end code
   * - 0xd, 0xe
     - code
     - read only
     - current DAC code [7:0] and [8]

The reset values of control, band, dac and zero are parameters of the logic, so that a testbench
can start tracking from preset codes at reset.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - Ring, slowest band at code 0 / fastest band at code 511
     - tt 1.98 / 6.70 GHz, ss 1.96 / 5.43 GHz, ss_wires 1.85 / 4.85 GHz
     - schematic, ring bench (benches/ring.py) at each corner; ff and ff_wires not measured
   * - Least overlap of adjacent bands
     - tt 48.1%, ss 33.1%, ss_wires 43.2%
     - schematic, ring bench
   * - DAC step near 4.8 GHz, tt
     - about 2 MHz
     - schematic, ring search of the loop bench (codes 264 to 266 of band 2)
   * - Slimmer pulse width, rising / falling edge
     - tt 11.5 / 12.7 ps, ff 9.2 / 9.9 ps
     - schematic, benches/slimmer.sp
   * - Receiver duty distortion at 2.4 GHz, 200 mVppd
     - 0.33%
     - schematic, benches/rx.sp at tt
   * - Divider top frequency
     - tt 36 GHz, ss 28 GHz, ff above 40 GHz
     - schematic, benches/div2.sp
   * - Sampler decision zero after the pick pulse, 4.8 GHz
     - tt 26.8 ps, ss 28.1 ps, ff 18.5 ps
     - schematic, benches/sampler.sp (first cut, before the top level moved it to the I pair)
   * - Sampler offset trim step and range
     - tt 3.05 mV, +99 / -96 mV
     - schematic, benches/sampler.sp
   * - Buffer delay, duty step, skew step at 4.8 GHz
     - tt 62 ps, 0.34%, 0.43 ps
     - schematic, benches/buffer.sp
   * - Lock from a -112 degree start at tt, output within 5 degrees
     - 61 ns, but the code still steps at 56 and 96 ns, so lock_typical is not met
     - schematic, loop bench at tt

The sampler, receiver, divider and buffer figures come from their block benches as run while the
blocks were designed; CI runs the ring and loop benches only.
