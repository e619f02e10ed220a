# Cases that do not give their expected verdict yet, each with its reason.
# The test prints them and fails once one of them gives its verdict.

# A contact beside a tied corner square moved along the side: the run starts
# at the corner square's edge, so the hole that reaches back into the corner
# is not seen. The move also brings two contacts under Cnt.b, which DRC
# catches in sign-off.
[[miss]]
case   = "contact_next_to_corner_shifted_180nm"
reason = "hole reaching into a tied corner square; DRC catches the Cnt.b fault"

[[miss]]
case   = "mirror_hv_contact_next_to_corner_shifted_180nm"
reason = "hole reaching into a tied corner square; DRC catches the Cnt.b fault"

[[miss]]
case   = "ring_kit_strips_second_contact_shifted_140nm"
reason = "hole reaching into a tied corner square; DRC catches the Cnt.b fault"

# One contact anywhere in a corner square ties it, however far it lies from
# the rows of the two sides
[[miss]]
case   = "far_corner_contact_wide_ring"
reason = "a corner square is tied by any whole contact in it"

# Contacts deeper than the depth that a side keeps along its whole length
# are not counted, so a side with an inward step that carries its row fails
[[miss]]
case   = "inward_bump_with_contacts"
reason = "a side's band is only as deep as the side along its whole length"

# A leg shorter than its width in a bent path is refused, because KLayout
# cuts the corners of such legs in ways that depend on their neighbours
[[miss]]
case   = "path_short_flush_leg"
reason = "short legs of bent paths are refused as input"

# The contact rule holds Cnt.b + 5 nm up to the corner square, and a kit
# tap strip can start its centred row up to 235 nm in from its end
[[miss]]
case   = "ring_kit_strips_lead_240nm"
reason = "a kit strip whose row starts more than 185 nm from the corner square fails"
