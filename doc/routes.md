# Wires, via stacks and placement datasheet

Assembled cells place primitives and devices as instances and join them with wires and via stacks, all from the functions of `altis/src/route.rs` and the instance orientations of `altis/src/cell.rs`. Every rule value they use comes from the rules table of the library.

## 1 Orientations

An instance is placed at an origin with one of four orientations. The GDS writer gives each the transformation of the GDS reference, a reflection about the x axis before any turn, and the flattening of the library and the GDS reader of the geometry checks apply the same.

| orientation | point (x, y) goes to | GDS reference |
|---|---|---|
| R0 | (x, y) | none |
| MX | (x, -y) | reflected |
| MY | (-x, y) | reflected, turned 180° |
| R180 | (-x, -y) | turned 180° |

A test places an asymmetric cell in all four orientations, writes the GDS, reads it back with the checks' reader and finds an empty XOR against the library's own flattening. It also checks the corners of each orientation by hand, and that MX and MY, and R0 and R180, draw unlike shapes in both orders.

## 2 Wires

A wire is a Manhattan path of one width on one metal, drawn as one rectangle a segment. Each segment runs half the width past a bend, so every corner is square, and square ends do the same at both ends of the wire, while flush ends stop at the end points. A wire narrower than its metal's width rule (M1.a, Mn.a, TM1.a, TM2.a), of an odd number of grid steps, with a point off the grid, a repeated point or a diagonal segment, or on a layer that is not a routing metal, is refused with its cause.

## 3 Via stacks and contact arrays

A via stack joins two metals over one pad rectangle, which is drawn on every metal between them, with as many cuts of each level as the pad holds. The cuts are centred in the pad, the first offset floored to the 5 nm grid, and keep the larger of the two enclosures on every side. An array of more than 3 by 3 keeps Vn.b1 along x and the plain space along y, and a contact array of more than 4 by 4 keeps Cnt.b1 along x. The cut rules are listed in the following table.

| cut | width | space | space along x of a large array | enclosure below, above |
|---|---|---|---|---|
| Cont | 160 nm | 180 nm | 200 nm past 4 by 4 | 70 nm (Cnt.c, Cnt.d), 50 nm (M1.c1) |
| Via1 to Via4 | 190 nm | 220 nm | 290 nm past 3 by 3 | 50 nm, 50 nm (endcap) |
| TopVia1 | 420 nm | 420 nm | none | 100 nm (TV1.c), 420 nm (TV1.d) |
| TopVia2 | 900 nm | 1060 nm | none | 500 nm (TV2.c), 500 nm (TV2.d) |

On a 2 µm pad, (1900 + 220)/410 gives 5 Via1 along y and (1900 + 290)/480 gives 4 along x, so each of Via1 to Via4 has 20 cuts, TopVia1 and TopVia2 one each, and a contact array (1860 + 180)/340 = 6 along y and (1860 + 200)/360 = 5 along x, 30 contacts. A unit test holds these counts and the cut positions, and a pad too small for one cut, a stack that does not run upwards, a pad under the width of a metal it spans and a pad off the grid are refused with their cause.

The test `altis/tests/via_stack_drc.rs` draws a stack from Metal1 to TopMetal2 on a 2 µm pad, a contact array on a 2 µm poly pad, arrays of 3 by 3 and 4 by 4 and wires with bends on Metal1, Metal2 and TopMetal1, and runs the kit's DRC decks on them (the main deck in deep mode and the full deck in flat mode). Both find nothing. The same full deck finds V1.b1 in a 4 by 4 Via1 array drawn at the plain space both ways, so the test can see the rule that the stack keeps.
