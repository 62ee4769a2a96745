* pair of amplifiers, the schematic of the merge cases
.include leaf.spice
.subckt pair a b y z tail vss
xleft a y tail vss amp
xright b z tail vss amp
.ends pair
