* OTA of the sections not yet drawn: ota_core with its wire estimates
* The drawn high-Q biquad takes ota_core alone, because its wiring comes from
* its extraction and LVS refuses ideal elements in a drawn block's schematic.
* ota_core brings out n1 and nd only so that these loads can reach them.
.subckt ota inp inn out vbn vdd vss
xcore inp inn out vbn vdd vss n1 nd ota_core
cw1 n1 vss 20f
cw2 out vss 20f
cw3 nd vss 5f
.ends ota
