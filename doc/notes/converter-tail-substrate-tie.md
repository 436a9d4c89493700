# Converter tail beyond the substrate ties

Every part of N+ Activ outside NWell must lie within 20 um of a substrate tie (LU.b). The
converter's tail device, 405 um wide in 20 fingers, spans 46.2 to 64.1 um across and -35.9 to
-15.6 um up. The npn rows' substrate rings reach its upper part, but the ties under the ground
tracks stood at the ends of the block, so the tail below -23.1 um lay more than 20 um from any
tie. The kit's KLayout deck judges LU.b by whole Activ shapes, and a device that a tie reaches in
part passes it.

A fifth ptap1 now sits under the ground track of channel z at the centre of the block, its edge
1.5 um below the tail. We grew every tie by 20 um in octagons, as the kit's deck does, with a
KLayout script run by hand on the GDS files that `make layout` writes, and no part of N+ Activ in
either block lies outside.
