The sampler
===========

The sampler turns the skew between a coupled copy of the transmit signal
(path A) and the antenna signal (path B) into a held differential voltage, as
in "Full Duplex Receiver Using Time Selective Sampling of Received Signal in RF
Domain" (chapter 3). Both paths are hard-limited, delayed by a current-starved
delay line each, and compared by a tri-state phase-frequency detector, whose
UP and DN pulses drive a differential charge pump into an active hold
capacitor. A calibration amplifier on a 3.3 V supply integrates the strobed
held sample and trims the two delay-line control voltages until the sample is
zero.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Cell
     - Content
     - State
   * - chargepump
     - cascoded, differential pump of 200 uA per side whose currents are
       steered between each output and a buffered dump node, with its bias
     - sized, drawn and signed off after extraction; see :doc:`chargepump`
   * - limiter
     - two inverters per path
     - not built
   * - vcdl
     - current-starved delay line with two ranges
     - not built
   * - pfd
     - two resettable TSPC flip-flops and an AND gate
     - not built
   * - holdcap
     - inverter-based active capacitor with its reset stage
     - not built
   * - strobe
     - differential sample-and-hold of the held output
     - not built
   * - calamp
     - folded-cascode OTA with CMFB, T-switches, hold capacitors, hold
       buffers and level shifters on the 3.3 V supply
     - sized and held to its rows on its schematic, except the OTA DC
       gain, which fails at ss_hot at the ends of the hold range; its OTA
       drawn; see :doc:`calamp`

Rules for the parts not built yet
---------------------------------

The second design review (:doc:`design_review`, S1 to S5) found cases that the
plan leaves open. The parts must follow these rules when they are built.

- limiter: each limiter biases its own input near its switching threshold at
  every corner, for example through a large feedback element across its first
  inverter, because tx_in and ant_in are AC-coupled (S3).
- strobe: the strobe drives the amplifier's input gates through a matched
  buffer per side, whose offset is counted in the residual budget, and the
  front-end benches load the strobe with the amplifier's input capacitance
  (S2).
- second delay range: with range_sel high the amplifier's transconductance
  drops to about a third, so that lambda stays below 0.3, and the range has its
  own residual budget (S5).
- loop bench: it drives both inputs through coupling capacitors (S3), starts
  the hold nodes away from 0.9 V and unequal and pulses cal_rst from low (S4),
  runs a second calibration without cal_rst (S1), and has a run with range_sel
  high (S5).
