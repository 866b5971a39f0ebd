* comparator input-referred offset, binary search in bit-cycle timing

.param nprev=1 vstep=0 vprev=-0.8
.include bitcycle.inc
.include far_plate_step.inc

Ven en 0 {vdd}

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1

* SEARCH
* Over +-512 mV at the far plates, wide enough for a minimum-size input pair. The
* offset is the trip point with mismatch.
let search_range = 0.512
.include trip_search.inc
echo offset_mv = $&trip
.endc
.end
