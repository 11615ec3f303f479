# The gate assembly's coverage list for make coverage: every function is placed through the gate PCell at each
# reference width, and a combination is named FUNCTION_WIDTH (NAND3_KIT). It holds the logic cells of the library
# and of the next release, and small functions that a user would place. LECT1 is the lecture's first worked example.

# wn_ref and wp_ref as the PCell takes them: half the kit's, the kit's and twice the kit's
[widths]
NARROW = { wn_ref = "0.37u", wp_ref = "0.56u" }
KIT = { wn_ref = "0.74u", wp_ref = "1.12u" }
DOUBLE = { wn_ref = "1.48u", wp_ref = "2.24u" }

[functions]
INV = "Y = !A"
BUF = "X = A"
NAND2 = "Y = !(A & B)"
NAND3 = "Y = !(A & B & C)"
NAND4 = "Y = !(A & B & C & D)"
NOR2 = "Y = !(A | B)"
NOR3 = "Y = !(A | B | C)"
NOR4 = "Y = !(A | B | C | D)"
AND2 = "X = A & B"
AND3 = "X = A & B & C"
OR2 = "X = A | B"
OR3 = "X = A | B | C"
AOI21 = "Y = !(A1 & A2 | B1)"
AOI22 = "Y = !(A1 & A2 | B1 & B2)"
AOI211 = "Y = !(A1 & A2 | B1 | C1)"
AOI221 = "Y = !(A1 & A2 | B1 & B2 | C1)"
AOI31 = "Y = !(A1 & A2 & A3 | B1)"
AOI32 = "Y = !(A1 & A2 & A3 | B1 & B2)"
AOI222 = "Y = !(A1 & A2 | B1 & B2 | C1 & C2)"
OAI21 = "Y = !((A1 | A2) & B1)"
OAI22 = "Y = !((A1 | A2) & (B1 | B2))"
OAI211 = "Y = !((A1 | A2) & B1 & C1)"
OAI31 = "Y = !((A1 | A2 | A3) & B1)"
OAI221 = "Y = !((A1 | A2) & (B1 | B2) & C1)"
AO21 = "X = A1 & A2 | B1"
OA21 = "X = (A1 | A2) & B1"
LECT1 = "Y = !(A | B | C & D)"
