SUMTRA macro, DC supply rejection from 3.0 to 3.6 V
.include benches/dc_rejection.spice
.end
