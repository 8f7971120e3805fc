* Wire loads of the core's schematic, estimated before layout, at the ports of its blocks. The loop
* bench's CMFB1 break wires the blocks one by one, so it needs these where the extracted core has its own.
.subckt core_wires vssa inp inn ap an fp fn outp outn vgp vgn o1p o1n vbl
Cinp inp vssa 10f
Cinn inn vssa 10f
Cap ap vssa 1.21p $ MIM bottom plates, 10 % of Cin, and the chopper's wiring
Can an vssa 1.21p
Cfp fp vssa 17f
Cfn fn vssa 17f
Coutp outp vssa 10f
Coutn outn vssa 10f
Cvgp vgp vssa 50f
Cvgn vgn vssa 50f
Co1p o1p vssa 15f
Co1n o1n vssa 15f
Cvbl vbl vssa 10f
.ends
