# A rule table for tests/test_rule_table.py: [template] as the project writes it, no kit sections yet.

[template]
# Two template values with comments, to be copied line for line.
m1_pitch = 0.42          # Metal1 tracks
tracks = 12
