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
     - 2
     - dead-zone half width d in trim steps [3:0]
   * - 0x6
     - margin
     - 4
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
