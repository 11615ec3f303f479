# Two functions at two widths, for the tests of the coverage score's generator.

[widths]
NARROW = { wn_ref = "0.37u", wp_ref = "0.56u" }
KIT = { wn_ref = "0.74u", wp_ref = "1.12u" }

[functions]
INV = "Y = !A"
NOR2 = "Y = !(A | B)"
