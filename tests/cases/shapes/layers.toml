# Hand-written test input for tests/test_gds_writers.py: a [layers] table in the rule table's form
# (numbers as in the kit's layer properties), cut down to the layers the test dumps use.
[layers]
"Activ.drawing" = [1, 0]
"GatPoly.drawing" = [5, 0]
"Cont.drawing" = [6, 0]
"Metal1.drawing" = [8, 0]
"Metal1.pin" = [8, 2]
"Metal1.text" = [8, 25]
"NWell.drawing" = [31, 0]
