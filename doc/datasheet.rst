.. ============================================================================
.. datasheet.rst   docmixfe receive front end datasheet
.. ============================================================================

===================
docmixfe datasheet
===================

1 Description
=============

docmixfe is a receive front end for 2.0 to 3.7 GHz on IHP SG13G2 that
converts a single-ended 50 ohm RF input to a differential IF of 20 MHz. An
inverter LNA with resistive feedback sets the broadband input match, and a
single-to-differential stage (S2D) with inductive peaking drives the gates of a
source-driven, switched-gm double-balanced mixer. The LO reaches the sources of
the mixer quad through an external 1:2 balun, so each transconductor is
switched through its source. A PMOS load with resistive common-mode sensing and
one error amplifier sets the mixer output common mode, and two self-biased
inverters buffer the IF into the load. The GAIN pin selects the high range or a
range 12 dB lower by steering S2D current, and a bias tree distributes the
reference current. Every block is built from sg13_lv MOS, rsil resistors and
cap_cmim capacitors, and the mixer core (quad and PMOS load) is drawn and
extracted.

docmixfe holds no logic beyond the two static inverters that decode GAIN, so
no logic testbench or digital flow applies to it.

2 Block diagram
===============

The diagram shows the signal path and the bias distribution.

::

            VDD                          LOP  LON (balun secondary, centre tap at VSS)
             |                             |    |
   RFIN --||-+-[LNA]--+--||--[S2D x4 units, steered]==||==[quad M1..M4]====[PMOS load]==||==[buffer]==> IFP/IFN
          Cin  |  Rf  |            |  Lp Q10               ^      |  ^          | sense R      1 kohm diff
               +-/\/\-+          GAIN                      | VGQ  |  +--[CMFB EA]+--- VCMREF   + 1 pF/side
   IREF --> [bias tree] --> LNA mirror, EA tail, quad gate bias (VGQ replica)
   constant-gm reference (rsil) --> S2D tails, replica and level keeper

3 Pins
======

The IP has the following pins.

========  ======  =====================================================================
Pin       Type    Description
========  ======  =====================================================================
RFIN      input   single-ended 50 ohm RF, DC-blocked on chip
LOP, LON  input   quad sources, driven by the balun secondary, DC return to VSS
IFP, IFN  output  differential IF, for 1 kohm differential and 1 pF per side to VSS
GAIN      input   CMOS level, 1 selects the high range
IREF      input   50 uA sunk from the bench
VDD, VSS  supply  1.08 to 1.32 V
========  ======  =====================================================================

4 Operating conditions
======================

Every figure of this datasheet holds for the conditions below.

=================  ==================================================================
Condition          Value
=================  ==================================================================
Supply (VDD)       1.08 to 1.32 V
Temperature        -40 to 85 C
Reference (IREF)   50 uA into IREF, sourced from VDD
RF source          50 ohm, 2.0 to 3.7 GHz
LO                 frf - 20 MHz, as section 5 gives it
IF load            1 kohm differential and 1 pF per side to VSS, outside the IP
GAIN               VDD for the high range, VSS for the low range, driven through 1 kohm
=================  ==================================================================

The characteristics are given at four corners. The table lists the device
sections, supply and temperature that the testbench decks applied at each
corner, as read back from the startup runs.

.. include:: datasheet_tables.rst
   :start-after: .. corners begin
   :end-before: .. corners end

Gain is referred to half the source EMF (the matched input voltage) and read
differentially at IFP/IFN across the 1 kohm load. Every figure is untrimmed.

5 LO drive
==========

The LO is -3 dBm available from 50 ohm at frf - 20 MHz. It drives the quad
sources through a 1:2 balun whose windings have a Q of 10 at the LO
frequency and whose loaded secondary carries the worst-case imbalance of
1.5 dB and 2 degrees. The centre tap of the secondary returns the quad's DC
current to VSS. The LO level is frozen for a swing near 0.35 V peak at each
quad source, which holds the quad current near its design value and keeps
the source junctions off.

The table gives the balun's imbalance, the LO peak at each quad source and the
quad's average current, from the balun testbench with the drawn core as its
load.

.. include:: datasheet_tables.rst
   :start-after: .. balun begin
   :end-before: .. balun end

6 Electrical characteristics
============================

Each figure is marked with the view that produced it. *extracted* is the whole
circuit on transistors with the mixer core as its extracted layout
(capacitance only, parallel fingers joined) and every other block as a
schematic with estimated wire loads. *schematic* has the core as a schematic
too. *model* is the Verilog-A model with its terms fitted from block
simulations at the same corner. The Run column names the run folder of
section 12, and the Limit column gives the specification's row for the
figure, or the project's where the specification has none.

The conversion benches drive -40 dBm of RF in the high range unless the row
names the low range. Power is drawn from VDD with the LO applied and IREF
included. The LO-to-RF isolation is the LO available power over the LO power
delivered to the 50 ohm RF source.

The model IIP2 yield is the share of 100 fixed-seed mismatch draws whose IIP2
is +25 dBm or better. The transistor IIP2 comes from two-tone records at two
tone levels with the IM2 and IM3 slopes checked, and a point whose slope check
fails is given with the IIP2 of each tone level in brackets. The noise figure
is a DSB estimate from .noise with the LO held in each phase, because ngspice
has no periodic noise analysis. Section 9 gives its split by block.

The table gives the characteristics at 2.0 GHz.

.. include:: datasheet_tables.rst
   :start-after: .. electrical-2.0 begin
   :end-before: .. electrical-2.0 end

The table gives the characteristics at 3.7 GHz.

.. include:: datasheet_tables.rst
   :start-after: .. electrical-3.7 begin
   :end-before: .. electrical-3.7 end

The input match is swept from 2.0 to 3.7 GHz with the LO off, and the table
gives the worst S11 of each range over the band.

.. include:: datasheet_tables.rst
   :start-after: .. band begin
   :end-before: .. band end

The conversion gain and the isolation are also judged in 20 fixed-seed
mismatch draws at slow_hot. The table gives the least and the median of the
draws of the sign-off run.

.. include:: datasheet_tables.rst
   :start-after: .. mismatch begin
   :end-before: .. mismatch end

7 Common-mode loop
==================

The loop gain of the mixer's common-mode feedback is measured by Tian's
method with the loop cut at the load gates. The loop is run with the LO off
and with the LO held in each phase, where the idle side sits at its own LO
peak and the conducting side carries its share of the LO-averaged quad
current, so the two phases differ as the balun does. The suppression at
20 MHz is the loop's reduction of the mixer output common mode at the IF.

The table gives the phase margin, the unity-gain frequency, the loop gain and
the suppression at 20 MHz for the three states (LO off / phase P / phase N).

.. include:: datasheet_tables.rst
   :start-after: .. cmfb begin
   :end-before: .. cmfb end

8 Operating point
=================

The LNA inverter and the IF buffer are self-biased, so their levels move with
the corner. The startup testbench ramps VDD, IREF and GAIN over 1 us with the
LO off and the high range selected, and reads each level as its mean over the
last 0.2 us of a 5 us run. A settling time is the time after the ramp at which
the node last leaves a 5 mV band round its final value. A second run ramps VDD
far faster in the low range with IREF late, and the start-up of the S2D's
constant-gm reference is read on both runs. A node that never settles reads
the whole run length.

The table gives the levels, the supply current and the settling and start-up
times at every corner.

.. include:: datasheet_tables.rst
   :start-after: .. operating-point begin
   :end-before: .. operating-point end

9 Noise by block
================

The noise figure of section 6 is an estimate. With the LO held in each
phase, .noise gives the RF chain's noise at frf, referred to the source, and
the IF chain's noise at the IF output. The two are combined through the
conversion gain of an ideal switching quad, 2/pi of the held-phase gain. In
the switching quad, noise at the IF from ahead of the quad leaves at the LO's
odd harmonics, so the IF part counts only the quad and what follows it.

The table gives each block's share of the noise in the estimate at tt.

.. include:: datasheet_tables.rst
   :start-after: .. noise begin
   :end-before: .. noise end

10 IF output common mode
========================

Each quad transconductor squares its own gate voltage, and in a source-driven
quad that low-frequency product is not switched, so the second-order product
of two tones leaves the mixer mostly as common mode. The self-biased buffer
passes it and adds its own, and the 1 kohm differential load does not see it.
A following stage turns it into a differential product through its own
common-mode rejection, which must therefore be budgeted.

The two-tone records place the tones at f_LO + 15 MHz and f_LO + 35 MHz, so
the product lies at 20 MHz. The table gives the 20 MHz common-mode line at
IFP/IFN for both tone levels, from the transistor records without mismatch.
The last column refers the common-mode line to the input as an IIP2 once a
following stage has rejected it by the stated amount, and each further dB of
rejection adds 1 dB to it.

.. include:: datasheet_tables.rst
   :start-after: .. common-mode begin
   :end-before: .. common-mode end

11 Plots
========

The conversion gain over the band at the four corners, both ranges, is swept
on the 20 MHz grid with the extracted core.

.. image:: plots/gain_vs_frequency.png
   :alt: Conversion gain against RF frequency

The input reflection over the band at the four corners, both ranges, is drawn
with the specification's limit.

.. image:: plots/s11.png
   :alt: S11 against frequency

The model IIP2 of the mismatch draws is drawn for the corner and band edge
with the lowest yield, which the plot's title names, against the
specification's floor of +25 dBm for one draw.

.. image:: plots/iip2_histogram.png
   :alt: Histogram of the model IIP2 draws

The model's gain compression at tt and 3.7 GHz is drawn for both ranges with
the input 1 dB compression point marked. Above about -8 dBm the model's
third-order term folds its tanh limit back, so the dip near -4 dBm belongs to
the model, not to the circuit; the curve holds up to its saturation.

.. image:: plots/compression.png
   :alt: Model gain compression

The IF output spectrum of the conversion testbench at tt shows the 20 MHz
product and the LO products.

.. image:: plots/conv_spectrum.png
   :alt: IF output spectrum at tt

The drawn mixer core holds the quad as a common-centroid array with dummies
and the PMOS load pair interdigitated, with LOP and LON routed
mirror-symmetric.

.. image:: plots/mixer_core_layout.png
   :alt: Drawn mixer core

12 Runs
=======

Every table above is generated from the run folders below, and the first line
of the generated file names the commit they were made on.

.. include:: datasheet_tables.rst
   :start-after: .. runs begin
   :end-before: .. runs end
