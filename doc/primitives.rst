Layout primitives
=================

Each primitive is a function that takes a ``klayout.db.Layout`` (database unit 1 nm, technology ``sg13g2``) and its parameters in um, creates one cell and returns a ``Drawn`` record. Sizes are handed to the kit's PCells as strings in the kit's form (``'2u'``). Layer numbers come from the kit's ``sg13g2.lyp``. Rule values come from its ``sg13g2_tech.json`` and are read once per kit into one ``KitRules`` record (``rules_of(kit)`` in ``slatik/layout/rules.py``), whose fields hold lengths in nm and each name the kit's key that they are read from. Every primitive draws to that record.

``Drawn`` gives the caller what it routes to:

=================================== ======================================================================
Field                               Contents
=================================== ======================================================================
``pins``                            every ``Terminal`` (net, kit layer, box in database units) of the cell
``terminal(net, layer=None)``       the net's main terminal, the one named in the tables below
``terminals_of(net, layer=None)``   all terminals of the net, such as both gate risers of a device
``terminals``                       net to main terminal, for reading only
``ring``                            the guard ring as a ``Ring`` (kind, net, inner and outer edges) or None
``outline``                         the bounding box of the cell, which holds the ring
=================================== ======================================================================

A net without a terminal, or without one on the layer asked for, raises ``KeyError`` naming the cell. ``Terminal.transformed(trans)`` and ``Ring.transformed(trans)`` give the same terminal or ring in the cell that holds an instance placed with ``trans``. ``replace(net, terminals)`` sets a net's terminals and keeps the others, as the pair does for its gate exits. A row or a resistor array drawn without dummies and without a ring has no terminal on its bulk net, unless a source or a resistor end lies on that net, and the block around it must tie the substrate or well. ``info`` keeps the inner geometry that the tests of each primitive read.

A width or length below the kit's minimum, a size off the kit's 5 nm grid, a finger count below one, a unit count that the pattern cannot hold and any kit other than ``ihp-sg13g2`` raise ``ParameterError`` or ``KitError`` with the reason.

Finger row
----------

The device and the pair are both drawn as one row of fingers from a single nmos or pmos PCell with ``ng`` equal to the number of fingers, dummies included. The PCell draws the diffusion, the poly fingers and the contacted source and drain strips. The row builder then assigns a net to every strip, adds the gate contacts and draws the straps.

Fingers alternate in direction, so two neighbouring fingers share a strip, which must carry one net for both. The builder tries both starting roles and keeps the one that is consistent, preferring sources on the outer strips of the active fingers. An order that puts two nets on one strip is refused.

Every finger is extended at both ends to a poly head of 0.30 x 0.30 um with one contact. Heads lie on one of two levels at each end: level 0 begins at the poly end cap (0.18 um beyond the active) and level 1 lies one head and one Metal1 space further out. A Metal1 bus runs over the heads of one gate net at one level, across the whole row.

The top and bottom buses of a gate are joined by two Metal3 risers. Each riser stands over a run of the gate's own neighbouring fingers: the widest run that lies left of the row's centre (the left half of a run that straddles it, and between runs of equal width the outer one) and its mirror image on the right. A riser is a spine of 0.29 um over the active, widened where it meets each of its gate's buses to a landing of Metal3 over a Metal2 pad of the same length. Each landing holds one row of stacked Via1 and Via2 at 0.41 um pitch, as many as fit within the run less one wide-metal space (0.24 um, ``Mn_e``) and the via end caps, so that landings of neighbouring runs keep that space. Every riser of the row gets the via count of the narrowest, so the gates of a pair see equal arrays. The row of vias lies as far from the active as the wide-metal space between the Metal2 pad and the straps asks (0.24 um), within the bus. A bus of 0.30 um holds one row of vias, so the array grows along the bus and not across it.

Source and drain strips are widened on Metal1 to 0.21 um to hold Via1. Each source or drain net has one Metal2 track across the fingers, over the active, joined to each of its strips by a column of Via1 that fills the track's height at 0.41 um pitch. The tracks divide the finger width equally, 0.21 um apart, or 0.24 um apart where they would be wider than 0.39 um (``Mn_e_w``), so a finger must be wide enough for all of them: 0.70 um for two tracks and 1.16 um for three. An outer track of a source or drain gives up to 0.2 um of the room that holds no further via row on its outer edge, which moves it away from the gate pads beside the active. A track of a gate net, as in the mirror, keeps its full height.

Dummy fingers sit at both ends. The dummy gate heads and the outer strip are joined on Metal1 and tied to the bulk net. The inner strip of a dummy is the outer strip of the active row, so the dummy also appears in the netlist as an off device on that net.

device
------

``device(layout, kind, width, length, fingers, dummies=True, name=None, kit='ihp-sg13g2', nets=('G', 'S', 'D', 'B'))``

One sg13_lv_nmos or sg13_lv_pmos of ``fingers`` fingers of ``width`` um each. Both gate ends are contacted on level 0. The outer active strips are sources when the finger count is even.

====== ======== ============================================
Net    Layer    Terminal
====== ======== ============================================
G      Metal3   left gate riser
S      Metal2   source track (lower)
D      Metal2   drain track (upper)
B      Metal1   the dummies' outer strips (``bulk_links``)
====== ======== ============================================

guard ring
----------

``guard_ring(layout, kind, enclose, width=0.5, net=None, name=None, fill_well=True, kit='ihp-sg13g2')``

A closed ring whose inner edge is the box ``enclose``. A ptap ring is Activ under pSD (enclosure ``pSD_c1``) in the substrate, on net VSS by default. An ntap ring is Activ in NWell (enclosure ``NW_e``), on net VDD by default. The NWell also fills the inside of the ring unless ``fill_well`` is false. Metal1 covers the whole ring, and each side carries a row of contacts at the least pitch, the corners counted once. The ring must be at least one contact and its two active enclosures wide (0.30 um).

``enclose(layout, drawn, name, margin=0.5)`` places a drawn row inside the ring of its kind, ``margin`` um clear of its bounding box, and ties the dummies' outer strips to the ring on Metal1. A row of nmos gets a ptap ring and a row of pmos an ntap ring in NWell.

pair
----

``pair(layout, kind, width, length, fingers=12, unit=2, dummies=True, name=None, kit='ihp-sg13g2', nets=('GA', 'GB', 'DA', 'DB', 'S', 'B'), ring=True, exit_length=0.0, unbalanced=False)``

Two devices A and B of ``fingers`` fingers each, in units of ``unit`` fingers, placed in the order ABBA repeated. Each half must hold an even number of units. The order is symmetric about the centre line, so the centroids of A and B coincide.

A's gate has its near bus (level 0) at the top and its far bus (level 1) at the bottom; B's is the other way round. Both gates therefore see the same poly length, bus length, contact count and via count. Each gate's two risers stand symmetrically about the centre line, and each is brought out through the top of the ring by a Metal3 exit of the spine's width that ends ``exit_length`` beyond the ring's outer edge, so all four exits have one length. The gate's terminal is its left exit; a block joins the two exits of a gate above the ring. The three Metal2 tracks are, from the bottom, DA, S and DB, all of one length, so that each drain lies one space from the source.

A unit of an even number of fingers puts sources on both outer strips of every unit. The drains then hold equal numbers of strips, of the same drawn area and perimeter, and the dummies sit on S. With one finger a unit the strips alternate DA, S, DB, S and the two outer strips belong to A, so A's drain holds one strip more than B's (6 against 5 for ten fingers a half) and both dummies sit on DA; an odd unit of three or more fails in the same way. Such an order is refused with an error that gives both strip counts and the three nearest finger counts and units that balance, unless ``unbalanced=True`` asks for it. The catalogue pair has 12 fingers a half in units of 2: the order is AABBBBAA three times, A's risers stand over its two inner runs of four fingers and B's over its two outer runs of four, and every landing holds four via stacks.

mirror
------

``mirror(layout, kind='nmos', width=2.0, length=0.5, unit=2, ratio=4, ref_units=1, dummies=True, name=None, kit='ihp-sg13g2', nets=('IN', 'OUT', 'S', 'B'), ring=True)``

A current mirror of ratio 1:``ratio`` in one row of units of ``unit`` fingers of ``width`` um. The reference device holds ``ref_units`` units and sits in the centre of the row. The output device holds ``ratio * ref_units`` units, split equally on both sides, so the row is symmetric about its centre and the centroids of both devices lie on the centre line. Dummies at both ends are tied to the bulk net as in the device.

Both devices share one gate net, IN, contacted on level 0 at both finger ends. All fingers form one run of IN, so its risers stand over the middles of the row's two halves. The three Metal2 tracks are, from the bottom, OUT, S and IN, so the source lies in the middle. The reference is diode-connected by a Metal3 bar over the IN track from riser to riser, which also runs in parallel with that track. The bar is joined to the track by an array of Via2 that fills it: as many rows as the track height holds and columns from riser centre to riser centre, both at 0.41 um pitch. An array of more than three rows and columns has its columns at 0.48 um, as the Via2 array space rule asks.

A unit of an even number of fingers puts sources on both outer strips of every unit. Each unit then holds ``unit / 2`` drain strips, and the dummies sit on S. An odd unit would put a reference drain and an output drain on one shared strip and is refused, as is an odd output unit count, which cannot be split equally. The error names counts that would be drawn. Ratios are whole numbers only.

With ``ring`` true the row is placed in its guard ring by ``enclose``, a ptap ring for nmos and an ntap ring in NWell for pmos.

====== ======== ============================================
Net    Layer    Terminal
====== ======== ============================================
IN     Metal3   left gate riser, joined to the reference drain
OUT    Metal2   output drain track (lower)
S      Metal2   source track (middle)
B      Metal1   the ring's lower side, or without a ring the dummies' outer strips
====== ======== ============================================

resistor array
--------------

``resistor_array(layout, width=1.0, length=7.5, units=8, join='series', dummies=True, name=None, kit='ihp-sg13g2', nets=None, bulk='VSS', ring=True, margin=0.5, exit_length=0.5)``

A row of ``units`` rppd units of ``width`` x ``length`` um, each an instance of one straight rppd PCell, standing upright with a Metal1 contact head at each end. The units are placed at a pitch of their width plus 0.82 um, the least space at which the salicide blocks (``Sal_b``) and pSD implants (``pSD_b``) of neighbours stay apart.

``join`` chooses the straps:

* ``series`` joins neighbouring units on Metal1, alternately at the top and the bottom, so the first and second units meet at the top and the second and third at the bottom. The two free ends are the terminals A and B.
* ``ladder`` draws the same straps and brings out every tap. T0 is the bottom of the first unit, Tk the strap between units k and k + 1, and TN the free end of the last unit, so taps of odd number lie at the top and the others at the bottom. This is the reference ladder of the flash ADC.
* ``parallel`` joins all bottom heads with one Metal1 bar (A) and all top heads with another (B).

Every terminal carries a row of Via1 over its head, strap or bar, and a Metal2 riser that covers the via row runs from it out of the ring by ``exit_length``, upwards from a top tap and downwards from a bottom one.

A dummy unit sits at each end. Both of its heads are joined on Metal1 to the bulk net, so neither dummy floats and each appears in the netlist as an rppd shorted to the bulk.

The row sits in a ptap ring (``ring=True``), ``margin`` um clear of the units' implants, which keeps the ring's pSD one pSD space from theirs. The kit's rppd has a bulk terminal, the substrate under its body, and the ring ties that substrate to the bulk net, which also holds the dummies and is a pin. Every unit of the extracted netlist then has the bulk pin as its bulk node, and the substrate under the ladder has a defined potential next to the comparators. Note that signoff's LVS compares an rppd by its two ends only: a ring-less variant whose substrate came out as a node of its own matched the schematic's VSS in a trial run that is not kept, so ``tests/test_resistor.py`` holds the catalogue ladder to its ring instead. Without a ring, the dummies' heads are joined by Metal1 bars beside them and one bar under the row, and the substrate must be tied by the block around the array.

====================== ======== ==================================================
Net                    Layer    Terminal
====================== ======== ==================================================
T0 ... TN (ladder)     Metal2   riser of each tap
A, B (series)          Metal2   risers of the first unit's bottom and the last unit's free end
A, B (parallel)        Metal2   risers of the bottom bar and the top bar
VSS (``bulk``)         Metal1   the ring's lower side, or the bar under the row
====================== ======== ==================================================

A width or length below the kit's ``rppd_minW`` or ``rppd_minL`` (0.5 um) or off the grid, fewer than one unit, a ``join`` other than the three above, ``nets`` of the wrong number (two, or ``units`` + 1 for a ladder) or with a repeated name, and a bulk net that is also a terminal are refused.

capacitor
---------

``capacitor(layout, capacitance=None, width=None, length=None, units=None, name=None, kit='ihp-sg13g2', nets=('TOP', 'BOTTOM'), exit_length=2.0)``

A MIM capacitor of one or more equal units, each an instance of one cmim PCell, all in parallel. No MOM capacitor is drawn. The size is given either as ``capacitance`` in pF or as the ``width`` and ``length`` of one unit in um, with ``units`` instances (one by default).

From a capacitance, the MIM area is taken at the kit's ``cmim_caspec`` (1.5 fF/um2) and split into the fewest equal square units that each stay within the largest single MIM, with sides on the 5 nm grid. The largest single MIM is the lesser of the PCell's ``cmim_maxC`` (8 pF, 5333 um2) and rule MIM.g (5625 um2). The sizing uses area alone, and the model's perimeter term (40 aF/um) adds 0.2% to a 54 um unit.

The units are placed in a near-square array, filled row by row from the bottom, 1.2 um apart, so that the Metal5 bottom plates, which enclose each MIM by 0.6 um (``Mim_c``), abut. TopMetal1 covers all top plates and the gaps between neighbouring units, and Metal5 all bottom plates. The top plate leaves upwards on a TopMetal1 tab as wide as the top row, and the bottom plate downwards on a Metal5 tab as wide as the bottom row. Both tabs reach ``exit_length`` um beyond the bottom plate, so neither terminal lies over a MIM. Note that the TopMetal1 over the gaps and over the bottom plate's rim adds some capacitance between the plates (15.7 fF in the catalogue cell after ``signoff extract``).

====== =========== ==================================================
Net    Layer       Terminal
====== =========== ==================================================
TOP    TopMetal1   tab above the array (the top plate, first in the netlist)
BOTTOM Metal5      tab below the array (the bottom plate)
====== =========== ==================================================

The kit's cmim PCell makes its TopMetal1 plate only as wide as its columns of TopVia1, so a side under 2.4 um gets a plate of 1.26 um, below the TopMetal1 minimum width (``TM1_a``, 1.64 um). Such a unit is refused, and the least capacitor is therefore 8.6 fF.

A side below the kit's ``cmim_minLW`` (1.14 um) or above ``cmim_maxLW``, a side off the grid, a unit area below 1.3 um2 (MIM.f) or above the largest single MIM, a plate narrower than ``TM1_a``, a capacitance that is not positive, fewer units than the capacitance needs, a capacitance given together with a size, an ``exit_length`` below ``TM1_a`` and one net on both plates are refused.

Block assembly
--------------

``Block(layout, name)`` in ``slatik/layout/block.py`` builds a cell from placed primitives and the wires between their terminals. ``place(drawn, x, y, rotation, mirror)`` inserts a primitive with the lower left corner of its outline at (x, y) nm, turned by ``rotation`` quarter turns (0 to 3), and returns a ``Placed`` record whose ``pins``, ``ring`` and ``outline`` are moved with it.

Every shape that the block draws carries its net and is checked before it is drawn. It must keep the layer's space (0.24 um on Metal2 to Metal5, ``Mn_e``; 1.64 um on TopMetal1) from every other net, and 0.6 um (``Mn_f``) from metal of a placed cell that is 5 um wide or more, such as a MIM plate. A shape of a placed cell may be met only where it holds a terminal of the same net on that layer. A shape closer to its own net than the space, without joining it, is refused as a notch, and a via cut may not overlap another in part. A refused shape raises ``RouteError`` naming the net and what it came near.

``via_array`` fills a box with as many cuts as its size holds after the enclosure on both sides, at the via's space, or at the wide space (0.29 um, ``Vn_b1``) where both counts exceed three. ``stack`` joins two metals over a box with one array at each level and a pad on every metal between them, at least the metal's width and least area. ``landing`` puts a stack on a terminal and ``drop`` carries it on to a trunk: both move along the terminal until every shape clears the other nets. ``connect`` joins two terminals of one net by an L on one metal, and a refused route leaves nothing drawn. A ``Route`` lists its wires and via arrays, and ``Route.resistance`` adds them up from the kit's sheet and via resistances (``read_interconnect``, from the interconnect file ``sg13g2_typ.itf``). ``rail`` draws a supply rail and ``label`` a pin and its text on metal in the block's cell.

``tests/test_block.py`` holds a route's resistance to a hand count of squares and cuts, the via counts one grid step either side of each limit, the refused routes and the clearance to a device's gate risers, and runs the kit's DRC on a small block (marked slow).

Catalogue
---------

``layout/catalogue.py`` builds each catalogue cell into ``build/gds/CELL.gds``. It reads the device sizes and nets from the hand-written schematic ``cells/CELL.spice`` (instance ``XM1`` for a device, ``XMA`` and ``XMB`` for a pair, ``XMR`` for a mirror's reference and ``XMO`` for its output, ``XR*`` for the ladder's units in order from T0 and ``XC*`` for the capacitor's units; instances named ``XD*`` are dummies) and labels every port on metal in the top cell. A pair cell is drawn in units of 2 fingers, and so is a mirror cell, whose reference of 2 fingers of 2 um is one unit and its output of 8 fingers four units.

=========== ============================================== ==================== ==================
Cell        Contents                                       Ports                Size (um)
=========== ============================================== ==================== ==================
nmos_device 20 um in 10 fingers of 2 um, L 0.13 um, ptap   D G S VSS            8.48 x 5.02
pmos_device 20 um in 10 fingers of 2 um, L 0.13 um, ntap   D G S VDD            9.52 x 5.44
nmos_pair   two halves of 12 fingers of 2 um, ptap         DA DB GA GB S VSS    15.62 x 5.98
pmos_pair   two halves of 12 fingers of 2 um, ntap         DA DB GA GB S VDD    16.66 x 6.40
nmos_mirror reference 4 um, output 16 um, L 0.5 um, ptap   IN OUT S VSS         12.92 x 5.42
pmos_mirror reference 4 um, output 16 um, L 0.5 um, ntap   IN OUT S VDD         13.96 x 5.84
ptap_ring   ring around a 10 x 6 um opening                VSS                  11.06 x 7.06
ntap_ring   ring in NWell around a 10 x 6 um opening       VDD                  11.48 x 7.48
rppd_ladder 8 rppd units of 1 x 7.5 um in series, ptap     T0 ... T8 VSS        19.84 x 11.72
mim_cap     8.8 pF in 2 cmim units of 54.16 x 54.16 um     TOP BOTTOM           110.72 x 59.36
=========== ============================================== ==================== ==================

The sizes are those that ``layout/catalogue.py`` prints. ``tests/test_catalogue_shapes.py`` draws every catalogue cell and compares it layer by layer, by an XOR of the merged shapes, with the text files in ``tests/cases/catalogue_shapes/``, which ``python tests/cases/catalogue_shapes.py`` writes and whose first line names the commit that drew them. A change that moves a shape on purpose writes them anew. ``make pictures`` renders each cell from its GDS into ``doc/img/CELL.png`` with ``layout/render.py``, showing the diffusion, poly, implant, well, contact, via and metal layers and the pin labels.

.. image:: img/nmos_device.png
   :width: 45%
.. image:: img/pmos_device.png
   :width: 45%
.. image:: img/nmos_pair.png
   :width: 45%
.. image:: img/pmos_pair.png
   :width: 45%
.. image:: img/nmos_mirror.png
   :width: 45%
.. image:: img/pmos_mirror.png
   :width: 45%
.. image:: img/ptap_ring.png
   :width: 45%
.. image:: img/ntap_ring.png
   :width: 45%
.. image:: img/rppd_ladder.png
   :width: 45%
.. image:: img/mim_cap.png
   :width: 45%

``signoff run signoff/primitives.toml`` runs DRC, LVS and extraction on each cell. The ring cells hold no device, which signoff's LVS refuses, so their LVS rows are listed in signoff/pending and ``tests/test_ring.py`` checks instead that each ring is one closed piece of Activ and Metal1, carries contacts on every side, has the right implant or well and bears only its own label. The ladder and the capacitor are extracted with ``parasitics = "c"``, because Magic's resistance extraction can fail on a cell without MOS. Every other cell is extracted with resistance.

RF figures
----------

The benches ``benches/device_rf.sp`` and ``benches/pair_rf.sp`` measure the gate feed of nmos_device and nmos_pair on the extracted netlist. The gate is driven from a 0.6 V source with an AC amplitude of 1, the drains sit at 0.6 V, and source and bulk are grounded. In the pair bench each half is measured in its own instance while the other half's gate is held at 0.6 V. The real part of 1 / I(gate) at 2.4 GHz is the gate resistance, and the imaginary part of I(gate) at 100 MHz over 2 pi f is Cgg. A kit-model instance of the same size as the device or as one pair half (20 um in 10 fingers, 24 um in 12) sits beside the cell in the same bench, and the wiring share is the extracted Cgg over the model's, less one.

The figures below were printed by ``signoff run signoff/primitives.toml`` at its three corners, and the kit-model rows by ``signoff sim signoff/primitives.toml pair_rf`` and ``device_rf``.

====================== ============ ============ ============ ===========
Figure                 tt           ss_hot_low   ff_cold_high Limit
====================== ============ ============ ============ ===========
pair_rf.rg_a_ohm       6.19         6.13         6.26         at most 8
pair_rf.rg_b_ohm       6.14         6.07         6.21         at most 8
pair_rf.cgg_a_ff       42.10        40.83        43.64
pair_rf.cgg_b_ff       42.18        40.92        43.71
pair_rf.cgg_mismatch   0.196 %      0.211 %      0.178 %      at most 1 %
pair_rf.cgg_wiring     41.2 %       46.2 %       35.9 %       stretch, 25 %
device_rf.rg_ohm       6.60         6.54         6.68         at most 8
device_rf.cgg_ff       30.12        29.08        31.40
device_rf.cgg_wiring   20.6 %       24.2 %       16.8 %       stretch, 25 %
pair half model, Re Zg 4.17         4.17         4.18
pair half model, Cgg   29.82        27.94        32.11
device model, Re Zg    5.01         5.01         5.01
device model, Cgg      24.98        23.41        26.89
====================== ============ ============ ============ ===========

Every binding row is met at the three corners. The pair's wiring share misses its stretch row at all three; a stretch row cannot stand in signoff/pending, so the miss is printed in the notes of ``signoff run``. Of the 12.78 fF of wiring on GA at tt, 6.54 fF lie between the two gates, mostly along the interleaved buses at levels 0 and 1, 4.17 fF go to VSS (ring, dummies and substrate) and 2.65 fF to the drains and the source. Two bus levels are needed as long as both ends of every finger are contacted, so the share is left as it is.

Before the via arrays the same benches gave 13.38 and 13.37 ohm for the halves of the earlier pair of 10 fingers a half, 14.00 ohm for the device, and wiring shares of 51.3 % and 19.4 % at tt. The single Via1 and Via2 at each riser then carried 9.2 of the 10.6 ohm of feed.

The kit model's own real part is no gate poly resistance. With ``rfmode`` at its default of 0 the model's ``rshg`` and ``rgo`` are zero, and the study deck ``doc/review/model_gate.sp`` (run by ``make review``) shows that its real part scales as 1 / (W L) and does not change with the finger count: 5.01 ohm for 20 um in 10 or in 20 fingers, 2.50 ohm for 40 um or for L = 0.26 um, and 4.17 ohm for 24 um in 12 fingers. Magic's extraction gives gate poly no resistance either (its technology file holds none for poly), so the distributed resistance of the fingers is in neither. From the kit's 7.0 ohm per square (interconnect file ``sg13g2_typ.itf``) a 2 um finger of 0.13 um has 108 ohm, a twelfth of it with both ends contacted, so the 12 fingers of a pair half add 0.75 ohm and the 10 of the device 0.90 ohm that the figures above leave out. With one end contacted it would be a third.

The hand calculation of the layout's share of the gate resistance takes the kit's interconnect values: 9 ohm for each Via1 and each Via2, 15 ohm for a poly contact, 0.110 ohm per square on Metal1 and 0.088 on Metal3. The pin sits at the centre of the left exit, and the left riser feeds both of the gate's buses. For half A of nmos_pair at tt:

.. list-table::
   :header-rows: 1
   :widths: 40 8

   * - Part
     - ohm
   * - top landing: 4 stacks of Via1 and Via2 in parallel, 4.50, and 1.12 um of the 0.29 um spine, 0.34
     - 4.84
   * - bottom landing: the same stacks and 4.27 um of spine, 1.30
     - 5.80
   * - both landings in parallel
     - 2.64
   * - two Metal1 buses of 40.1 squares, each fed at a third of its length with the current spread evenly, (1/3^3 + (2/3)^3) / 3 of 4.41 ohm each, in parallel
     - 0.25
   * - 24 poly contacts, two a finger, in parallel
     - 0.63
   * - feed
     - 3.51
   * - feed of the extracted network at DC, the same current spread evenly over the 12 gates
     - 3.68
   * - model's 4.17 ohm behind the wiring capacitance, times (29.82 / 42.10)^2
     - 2.09
   * - feed and model
     - 5.60
   * - bench figure
     - 6.19

``slatik/feed.py`` computes the DC figure from the extracted netlist: the mean voltage of the gate terminals of the net's devices when the pin is held at 0 V and each gate draws an equal share of 1 A. For half B the hand calculation gives 3.63 ohm and the extracted network 3.72 ohm. The two landings with their spine still carry most of the feed, 2.64 of 3.51 ohm.

The bench reads 0.59 ohm more than the feed and the model's share together. Run once with every wire resistor of the same extracted netlist set to 1 mohm, the bench gives 2.03 ohm, close to the model's share of 2.09 ohm, so the layout's share at 2.4 GHz is 4.16 ohm against 3.68 ohm at DC. The hand calculation, like the DC figure, spreads the gate current evenly and does not model where the wiring capacitance sits along the feed. That run used the tt netlist that ``tests/test_pair_rf.py`` keeps in ``build/cases/double/simulated.spice``, with ngspice alone, and is not kept as a test.

The case ``tests/cases/single_sided_pair.py`` draws the catalogue pair with its bottom gate heads and contacts removed, so each finger is fed from the top bus alone. ``tests/test_pair_rf.py`` runs pair_rf on both through ``signoff sim`` with ``tests/cases/pair_rf.toml``. It holds the DC feed of each extracted network within 10 % of the hand calculation, and each bench figure within 10 % of the hand calculation plus the model's share. At tt:

============================== ========== ========== ========== ==========
Case                           DC network hand feed  bench      hand and
                                                                model
============================== ========== ========== ========== ==========
both ends, half A              3.68       3.51       6.19       5.60
both ends, half B              3.72       3.63       6.14       5.71
single-sided, half A           5.37       5.52       7.12       7.71
single-sided, half B           5.41       5.88       7.14       8.01
============================== ========== ========== ========== ==========

The DC feeds agree within 10 % in all four cases. Two bench figures do not: half A with both ends contacted reads 10.4 % above its hand figure and half B single-sided 10.8 % below, and both cases stay in the test as listed misses. The bench tells the two feeds apart by 0.93 ohm (A) and 1.01 ohm (B), which is more than half of the DC networks' step (1.69 and 1.69 ohm) but less than half of the hand calculation's step (2.10 and 2.29 ohm); the second comparison is also a listed miss.

The extracted wiring capacitance explains Cgg and its mismatch. The test holds each half's Cgg within 3 % of the model's Cgg plus the capacitors that the extracted netlist puts on its gate, and the difference between the halves within 25 % of the difference of those capacitors.

Passive values
--------------

The benches ``benches/ladder_dc.sp`` and ``benches/mim_ac.sp`` measure the extracted ladder and capacitor. No row of the specification uses them, so ``signoff run`` does not run them, and ``signoff sim signoff/primitives.toml ladder_dc`` and ``mim_ac`` print the figures below. ``tests/test_passive_values.py`` runs both at the three corners and holds them to a hand calculation from the kit's corner values: the rppd sheet resistance times l / w within 5%, and the MIM area capacitance times the plate area within 2%.

==================================== ============ ============ ============ ==============================
Figure                               tt           ss_hot_low   ff_cold_high Hand calculation
==================================== ============ ============ ============ ==============================
ladder_dc.r_unit_ohm                 1996.9       2209.5       1792.0       260, 286 and 234 ohm/sq times
                                                                            7.5 squares: 1950, 2145, 1755
ladder_dc.i_ladder_ua                75.1         64.5         87.9         VDD / (8 r_unit)
mim_ac.c_top_pf                      8.846        9.728        7.964        2 x 54.16^2 um2 x 1.5, 1.65
                                                                            and 1.35 fF/um2: 8.80, 9.68,
                                                                            7.92
mim_ac.c_bottom_pf                   8.888        9.770        8.006        the same
==================================== ============ ============ ============ ==============================

A unit reads 2.4% above its body alone, for the heads and contacts. The ladder's taps lie within 0.6 uV of the ideal division, because the extracted netlist has no mismatch. Each plate's figure holds the 15.7 fF of TopMetal1 over Metal5 between the plates, and its own share to the substrate, 12.8 fF for the top plate and 54.6 fF for the bottom plate, which lies nearer.

Guard-ring check
----------------

``slatik/check/guard_ring.py`` reads a cell from its GDS file and requires every MOS device in it to sit in a closed guard ring of its own type. The shapes are read through the whole hierarchy of the cell, as if it were flattened, on the kit layers Activ, GatPoly, NWell, pSD, Cont and Metal1, whose numbers come from the kit. The kit's PCell library is unregistered while the file is read and judged, because klayout would otherwise rebuild every SG13_dev cell from the library and the check would see the library's geometry instead of the file's.

A device is a merged Activ polygon that holds at least one gate, a gate being GatPoly over Activ. A device whose gates lie outside NWell is an nmos and needs a ptap ring, and one whose gates lie in NWell is a pmos and needs an ntap ring. The source and drain of an nmos must be free of pSD and those of a pmos covered by it. Every Activ polygon without a gate is a candidate ring. A ring encloses a device when all of the following hold:

- its Activ is one polygon with a hole that holds all of the device's gates,
- a ptap ring's Activ lies wholly under pSD and clear of NWell, and an ntap ring's wholly in NWell and clear of pSD,
- the Metal1 over the ring's Activ also forms a loop whose hole holds the gates,
- each of the four sides carries at least one contact inside both loops (the sides are the bands between the bounding boxes of the ring and of its hole, the corners counted with the top and bottom),
- for a pmos, the gates and the ntap ring lie in one merged NWell.

A device passes if any ring around it passes. Otherwise the check names the device and gives the faults of the innermost ring that was tried, by the area of its bounding box. An Activ polygon that does not close but whose bounding box holds the gates is tried as an open ring.

============================ ========================================================================
Reason                       Meaning
============================ ========================================================================
no ring                      no candidate ring lies around the device
ring open                    the ring's Activ or its Metal1 does not close, or a side has no contact
wrong type                   a ptap ring around a pmos, an ntap ring around an nmos, or Activ that
                             is neither
well not joined              the ntap ring's NWell is not the merged NWell of the pmos
wrong diffusion              an nmos with pSD on its source or drain, or a pmos without it
gate straddles the NWell     a device whose gates lie partly in NWell
============================ ========================================================================

The check is run as::

    python -m slatik.check.guard_ring build/gds/CELL.gds CELL --schematic cells/CELL.spice

and exits with 0 when the cell passes and 1 when it fails. Each failing device gets one line with its kind, the centre and size of its Activ in um, its gate count and the cell path down to the PCell that draws its gates. One summary line follows with the number of devices found and enclosed, or states that neither layout nor schematic holds a MOS device.

With ``--schematic`` the instances of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` in the cell's subcircuit are counted, through any subcircuit that the same file defines. The cell fails when the schematic holds a kind that the layout lacks, or the layout a kind that the schematic lacks, so that a layer read wrong cannot pass as a cell without devices. The counts themselves are not compared, because the schematic lists each dummy finger as an instance of its own. A missing or unreadable GDS file, a missing cell, a shape on a layer that the kit does not define, a kit layer that the check cannot find, an unknown kit (``--kit``) and a missing or unreadable schematic fail the cell with the reason, as does a crash of the check.

``make rings`` runs the check on every cell of ``$(CELLS)`` and fails if any cell fails, after all have been checked. It is part of ``make test``. The cases in ``tests/cases/guard_ring/`` draw good and faulty variants from the primitives, and ``tests/test_guard_ring_check.py`` runs them.

The check does not cover the following:

- spacing, width, enclosure and contact pitch of the ring and the well, which belong to signoff's DRC,
- the net of the ring and whether it reaches VSS or VDD, which belong to LVS,
- devices other than MOS, which need no ring here,
- thick-oxide devices, which are taken as nmos or pmos like the others,
- butted taps, because tap Activ touching a device's Activ becomes part of that device,
- a ring cut into two or more pieces, which is reported as no ring rather than as an open ring,
- the number of MOS instances in the schematic against the number of devices in the layout.
