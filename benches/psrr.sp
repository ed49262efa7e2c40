SUMTRA DC supply rejection from 3.0 to 3.6 V
.include spice/sumtra.spice
.include benches/dc_rejection.spice
.end
