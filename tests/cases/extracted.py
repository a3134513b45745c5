# -----------------------------------------------------------------------------
# extracted.py
# Small extracted netlists for the merge of layout/merge.py
# -----------------------------------------------------------------------------

# Three rsil legs joined on metal, which the schematic holds as one bent
# device, with a capacitor on each joint
LEGS = """* legs, extracted by Magic
.subckt legs TOP VSS
X1 TOP net_1 VSS rsil l=45.6u w=0.5u
X2 net_2 net_1 VSS rsil l=45.6u w=0.5u
X3 net_2 VSS VSS rsil l=45.6u w=0.5u
C1 net_1 VSS 2f
C2 net_2 VSS 4f
C3 TOP VSS 1f
.ends legs""".splitlines()

LEGS_SCHEMATIC = """.subckt legs TOP VSS
XR TOP VSS VSS rsil w=0.5u l=45.6u b=2
.ends legs""".splitlines()

# Two rppd units in series that the schematic holds as two devices, and a
# shorted dummy
SERIES = """* series, extracted by Magic
.subckt series A B VSS
X1 A net_1 VSS rppd l=114u w=1u
X2 net_1 B VSS rppd l=114u w=1u
X3 VSS VSS VSS rppd l=114u w=1u
C1 net_1 VSS 3f
.ends series""".splitlines()

SERIES_SCHEMATIC = """.subckt series A B VSS
XRA A MID VSS rppd w=1u l=114u
XRB MID B VSS rppd w=1u l=114u
.ends series""".splitlines()

# A metal island coupled to two nets and to ground
ISLAND = """* island, extracted by Magic
.subckt island A B VSS
X1 A B VSS rppd l=10u w=1u
C1 net_9 A 2f
C2 net_9 B 2f
C3 net_9 VSS 4f
Rfloat0 net_9 0 1e15
.ends island""".splitlines()
