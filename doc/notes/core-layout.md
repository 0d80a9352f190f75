# Core layout

The core is drawn by `layout/ragtempsense_core.py` with a few device primitives of its own. Each
failure below was met while drawing, in `signoff run signoff/ragtempsense_core.toml --only drc,lvs`
or in the same checks on a single group drawn into a scratch cell.

## Contacts

The first MOSFET primitive put its diffusion contacts 0.04 um from the ends of the li1 strip and
its gate contacts flush with the ends of the li1 bus. Magic and KLayout both flagged li.5, because
li1 must overlap a contact by 0.08 um in one direction. Contacts now stop 0.1 um short of the
strip's ends, and 0.08 um inside each gate.

The mcon column on the gate bus ran to the ends of the met1 bus (m1.4, m1.5). The mcons now stop
0.06 um inside it.

A via1 landing drawn on a 0.23 um source/drain strip left 0.04 um of met1 around the cut (via.4a,
m2.4). The via primitive now grows every landing to 0.32 um for via1 and 0.37 um for via2. Near a
diffusion end the grown landing came within 0.115 um of the next strip's met1 (m1.2), so landings
beside a strip end are now drawn above the bus rather than centred on it.

## Wells, taps and implants

A PMOS gate contact 0.19 um from its p+ diffusion broke licon.9 with psdm.5a, which ask for
0.235 um on p+ diffusion. The primitive uses 0.235 um for PMOS and 0.19 um for NMOS.

A separate n-well for a device inside an n+ ring left the two wells closer than 1.27 um
(nwell.2a). A group that shares a ring now draws one n-well over all of it.

The first NMOS group had its substrate ties only in its outer ring, and the middle units of the
pair sat 18 um from a p+ tap (LU.2 asks for less than 15 um). A p+ tap strip now runs below and
above the pair block.

The pnp cells placed at their own 6.7 um pitch left their collector taps 0.26 um apart
(difftap.3). The collector rings of the whole array are now merged into one p+ grid, with li1 over
it up to each active cell's base ring, so base and collector meet on li1 and the sixteen dummies
have their emitters on VSS as well.

## Resistor

Six res_high_po strips at a 1.5 um pitch, each with its own rpm and psdm, broke rpm.2 (0.84 um) and
psdm.1. One rpm, psdm and npc region now covers the whole resistor block.

## Swap switches

The four swap switches were first placed at x = 127 um, taken as the free seventh column of the
loop mirror. The columns sit at a pitch of 21.08 um (20.58 um fingers and a 0.5 um gap), so that
column starts at 128.16 um, and the first switch overlapped the loop row's end dummy. LVS reported
VDD and SWAP shorted through the dummy's rail-tied strips. The group now starts at 129.2 um, clear
of XP7's source strap at 128.2 to 128.45 um.

A gate of L = 0.2 um is narrower than a poly contact with its enclosure (0.17 um and 0.08 um on
each side), and the schematic's inverter at L = 0.15 um was narrower still. The MOSFET primitive
now joins gates shorter than 0.33 um with a poly strap across the fingers above the diffusion and
contacts the strap, and the inverter is drawn at L = 0.5 um, which the schematic follows.

The inverter's NMOS needs a p-substrate and VSS, which the PMOS group's n-well lacks, so XINVN is
drawn in the NMOS group beside XSJ and SWAP and its complement cross the channel, as the start-up
branch does with XSU and XSD.
