* Corner file with a special device's own files and a legacy model
.include "small_special__tt.pm3.spice"
.include "small_special__mismatch.corner.spice"
.include "legacy.spice"
