* Jerlo input-node MIM capacitor

* Call the kit's MIM core model without the cap_cmim wrapper. The wrapper's 55 mOhm top-plate
* resistor beside the femtoampere input nodes leaves the DC matrix singular to double precision.
* Geometry is in metres, as cap_cmim takes it, and the plus port is the top plate.
* With mm_ok=1 each instance draws the kit's own mismatch, a relative sigma of 1 % over the
* square root of the area in um2, exactly as cap_cmim does in the kit's mismatch library.
* Nothing in a run tells a cell whether that library is loaded, so mm_ok follows the global
* jerlo_mim_draw, which is 0 here and which a mismatch deck sets to 1 after its includes.
.param jerlo_mim_draw=0
.subckt jerlo_mim plus minus w=7u l=7u mm_ok={jerlo_mim_draw}
.param area_mm = {agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))}
C1 plus minus cmim_core w={w*1e6} l={l*1e6} scale={1 + (area_mm - 1)/sqrt(w*l*1e12)}
.ends jerlo_mim
