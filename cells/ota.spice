* OTA for the block benches (loop, DC, model): ota_core with wire estimates
* The sections are drawn, so the filter takes ota_core and its wiring from their
* extraction. ota_core brings out n1 and nd only so that these loads can reach them.
.subckt ota inp inn out vbn vdd vss
xcore inp inn out vbn vdd vss n1 nd ota_core
cw1 n1 vss 20f
cw2 out vss 20f
cw3 nd vss 5f
.ends ota
