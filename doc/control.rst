Control logic
=============

The control logic, emmlox_ctrl (``rtl/emmlox_ctrl.sv``), sets the bank code
and the two enables of the core from a three-wire serial interface. It holds
a 5-bit shift register and a 5-bit output register. Bits enter the shift
register on the rising edge of sclk while sle is low, and a rising edge with
sle high copies the shift register to the outputs in one step. The outputs
change at that edge and at no other, so the bank never sees a partly shifted
code.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - sclk
     - input
     - serial clock, at most 50 MHz
   * - sdi
     - input
     - serial data, most significant bit first
   * - sle
     - input
     - load enable; a rising sclk edge with sle high loads the word
   * - rst_n
     - input
     - asynchronous reset, active low
   * - band[2:0]
     - output
     - bank code, to band2, band1 and band0 of the core (code 0 is the
       highest frequency)
   * - en
     - output
     - to en of the core
   * - qe_en
     - output
     - to qe_en of the core

Control word
------------

The word has five bits. The first bit that you shift in ends up in bit 4.

.. list-table::
   :header-rows: 1

   * - Bit
     - Field
     - Reset value
     - Function
   * - 4
     - en
     - 0
     - 1 enables all bias of the core
   * - 3
     - qe_en
     - 0
     - 1 enables gm2
   * - 2 to 0
     - band
     - 4 (binary 100)
     - bank code

The reset word is therefore 00100. Reset also sets the shift register to
the reset word, so a load that follows reset without a new word keeps the
reset state. Only the last five bits shifted before a load count, because
earlier bits drop out of the register.

Writing a word
--------------

To write a word:

1. Hold sle low and shift the five bits, en first, one bit on each rising
   edge of sclk.
2. Raise sle and give one more rising edge. The outputs take the word at
   this edge.
3. Lower sle before the first bit of the next word.

For example, band 3 with both enables is the word 11011. While sle is high
the shift register holds its contents, so further rising edges load the
same word again and leave the outputs as they are.

Timing
------

Change sdi and sle after the falling edge of sclk, as in SPI mode 0. You may
assert rst_n at any time, and it sets the outputs to the reset word at once,
without a clock edge. Release it after a falling edge of sclk, like sdi, or
while sclk is idle. The constraints of the flow
(``flow/emmlox_ctrl/constraint.sdc``) hold the block to the following.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - sclk period
     - at least 20 ns
   * - sdi, sle and the release of rst_n
     - valid from 1 ns to 5 ns after the falling edge of sclk
   * - outputs
     - settled within 5 ns of the load edge, with 20 fF on each

Each sclk phase may be stretched, and the clock may stop in either state.

Verification
------------

``make ctrl-bench`` runs ``benches/ctrl_bench.sh``, which ``signoff`` runs
as the bench ctrl_bench. It compiles and runs two Icarus testbenches
(``iverilog -g2012``) and stops with an error if either does not compile or
run, or does not print its figure. To run the load bench on another model
file, set ``EMMLOX_MODEL`` to its path.

The load bench (``benches/ctrl_tb.sv``) places emmlox_ctrl ahead of the
real-number model of the core (``model/emmlox_model.sv``), drives the model
at -5 dBm at the centre of the selected code, and loads each of the 32 words
once in an order that toggles the enables often, then the reset word. After
each load it checks the output word, and it counts every output change that
does not fall on a load edge. It also reads the model's time constant tau_s
after the load and compares a3_i and a3_q at 5 tau_s with their values at
60 tau_s. They must agree within 1 % of the step plus 1 uV. With en low the
later value must be below 1 uV, and with en high above 0.1 mV. The bench
prints ``failures``, which the row logic_bench requires to be 0.

The reset test (``benches/ctrl_reset_tb.sv``) asserts rst_n 300 times, each
time at a random point of a shift and load (fixed seed). It checks the
outputs just after rst_n falls, while it is held, just after its release and
after one more shift, and counts every output bit that is X, Z or off the
reset word. It prints ``unknown_outputs``, which the row logic_reset requires
to be 0.

``make ctrl-flow`` runs ``flow/ctrl_flow.sh``, the bench ctrl_flow. It takes
emmlox_ctrl through the stock OpenROAD flow for ihp-sg13g2 with
``flow/emmlox_ctrl/config.mk``, and the flow's results, logs and reports land
under ``build/ctrl_flow/``. OpenSTA then times the routed netlist with the
flow's extracted parasitics, one library corner per session (slow, 1.08 V
and 125 C, then fast, 1.32 V and -40 C), with a 5 % derate on every cell and
net. The script prints the worst setup and hold slack over both corners
(``setup_slack_ns`` and ``hold_slack_ns``, rows logic_setup and logic_hold)
and the violations left by the detailed router (``route_violations``, row
logic_route). It also fails if any endpoint is unconstrained or any net has
no parasitics.

.. list-table::
   :header-rows: 1

   * - Flow setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - the flow repairs both library corners, not the typical one
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - covers the derate on the short shift-register paths
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the library's fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - routes faster with the tracks above
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells are left out of the fill
   * - CORE_UTILIZATION
     - 20 %
     - the stock power grid needs a core about 55 um wide for its TopMetal1
       stripes

The block is 38 cells with 10 flip-flops on a die 95.2 um square. In the
run of ``make ctrl-flow`` the worst setup slack was 3.99 ns (slow corner,
band[2] to its output), the worst hold slack 0.18 ns (fast corner, inside
the shift register) and the router left no violation. The run took about
100 CPU-seconds.

The planted fault ctrl_load_edge (``tests/cases/faults/ctrl_load_edge.patch``)
makes the output register load on the falling edge of sclk. The load bench
then finds a wrong word after every load and an output change off every
load edge, so logic_bench fails.
