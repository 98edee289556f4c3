# TIA layout

`tia.py` draws the TIA core from the sizes in `build/tia/layout.json`, and `devices.py` holds the helpers it draws with. Every device is an SG13_dev PCell (nmosHV, pmosHV, rppd or rhigh, ptap1, ntap1), whose library and names come with the sizes from the kit module of platiq, and the wiring is plain Metal1 and Metal2. Each resistor in the sizes carries its kind (`"kind": "rhigh"`), which is the key of its PCell in the `kit` block.

## Floorplan

The input pair sits on the vertical axis at the bottom of the cell. Its 2m units (ng fingers each) stand in one row with shared sources, in the order ABBA ABBA ... so that both halves have their centroid on the axis and both ends belong to the signal half (A). An odd m falls back to ABAB. A closed p+ ring with contacts and Metal1 surrounds the pair and carries the vss label. Gates leave the pair on two Metal2 lanes below the fingers and drains on two lanes across them.

Each half has its resistors standing in columns beside the pair, all drawn straight. The feedback and tap resistors start on the inp bus, the tap loads on the outp bus, and the load resistor hangs from the switch rows. The dummy half is drawn as the mirror image of the signal half, so the two see the same wiring.

The top of the resistor band is set by the tallest resistor, but never lower than the ring. With a tall pair and short resistors (rhigh, or narrow rppd) the band is raised until the substrate rail's pSD lies 0.31 um above the ring's (pSD.b), and the pair's thick oxide is joined to the rail's where the two would be closer than 0.86 um (TGO.e). The load resistor hangs from the top of the band. When it is longer than the band above the outp bus, its lower head ends below the bus and the riser is carried down to it, so the cell can grow downward.

The transmission gates, load switches and the three shared inverters sit in two rows at the top: nmos over a substrate rail (ptap1) and pmos under an n-well tie (ntap1). The six gate tracks (t1 to t3 below t1_b to t3_b) run on Metal2 between the rows. Resistor heads reach the switches on Metal1, crossing the substrate rail on Metal2.

| port | where it is labelled (Metal1 text, 8/25) |
| --- | --- |
| inp, inn | bottom head of the feedback resistor |
| outp, outn | top head of the feedback resistor |
| t1, t2, t3 | input stub of each inverter, between the gate tracks |
| vdd | n-well tie at the top |
| vss | bottom of the guard ring |

## Running

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tia.py \
    -rd params=build/tia/layout.json -rd gds=build/gds/tia.gds
```

`bin/platiq draw tia` runs the same command after writing the parameters. The script exits with status 1 and a message when the parameters file is missing or lacks a size, or when a size cannot be drawn: an input finger under 3 um, a finger without contacts, or a resistor body less than 0.5 um wide or long (Rppd.a and Rppd.e, Rhi.a and Rhi.f). The sizer's area estimate refuses the same sizes, and an rhigh body under 0.96 um long as well, the least that the kit's PCell rules give, and `tests/draw.test` holds it equal to the drawn bounding box. A transistor with m above 1 is drawn as one device with m times the width and the fingers, which LVS merges back.

The layout is judged with `signoff run signoff/tia.toml --only drc,lvs`. The kit's own KLayout DRC deck (`run_drc.py`, main and maximal rule sets, density left out) found no violation in the hand-sized TIA of `tests/cases/hand_design.tcl`, nor in its copy `tests/cases/rhigh_load.tcl` with the switched load of tap 1 drawn as rhigh. That deck is not part of CI.

Two cases stand at the edges of the floorplan. In `tests/cases/tall_pair.tcl` the input fingers are 12 um and every resistor is rhigh, so the band sits at the ring's height. In `tests/cases/short_load.tcl` the switched loads and the feedback resistors are short, so the main load hangs below the ring. Both passed signoff's drc and lvs checks when copied to `designs/tia/sizing.tcl` and drawn, and `tests/draw.test` compares only their geometry, because signoff works on the project's own build folder.

## Guard ring check

signoff does not look at guard rings, so `check_guard.py` does. It finds the two input transistors from the nets of the `inp` and `inn` labels and requires one closed p+ ring (Activ with pSD, outside NWell) whose hole holds the gates of both. The ring must be at least 0.15 um wide everywhere (Act.a), be covered by Metal1, carry contacts and lie on the net of the `vss` label. `make check-guard` runs it on `build/gds/tia.gds`:

```
klayout -zz -r layout/check_guard.py -rd gds=build/gds/tia.gds
```

It prints `guard ring: ok` and exits 0, prints one `guard ring: ...` line for each fault and exits 1, or prints `guard ring: cannot check, ...` and exits 2 when the file cannot be read or the input devices cannot be found. The fault `guard_ring_deleted` in `signoff/tia.toml` deletes the ring from the generator and must fail it.

## Extraction

`pex.py` starts klayout-pex with one change: it sets the kit LVS deck's `disable_tap_extraction` switch, so that each ntap1 and ptap1 is read as a tie between its contact and its well, as Magic and signoff read it. Without it the deck makes every tap a two-terminal device, and the pmos n-wells end up on a net of their own. `make pex` runs it from the virtual environment in `build/kpex`:

```
build/kpex/bin/python layout/pex.py extract --pdk ihp-sg13g2 --gds build/gds/tia.gds \
    --schematic netlists/tia.spice --cell tia --2.5D --mode RC --reduce ticer ...
```

`bin/platiq extract tia` gives the whole command line and turns the output into `build/pex/tia.spice` (see the TIA core document, section Extraction).

## Netlist conventions

LVS matches the schematic lines exactly as `bin/platiq netlist` writes them today:

```
XMINP outp inp vss vss sg13_hv_nmos w=12u l=0.45u ng=2 m=6
XRFBP outp inp vss rppd w=1u l=22.5u
```

Here w is the total width of one unit over its ng fingers, m counts units, and the rppd keeps three terminals with vss as the third. A resistor of kind rhigh is written the same way with rhigh in place of rppd. A finger (w/ng) must be at least 0.3 um and on the 10 nm grid, or the PCell draws it without contacts.
