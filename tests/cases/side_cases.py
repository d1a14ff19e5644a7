from padring.ring import ANALOG, POSITIONS, Position, gap, pad


def _replace(index, *positions):
    """The committed list with the position at index (from 1, as the table counts) replaced."""
    return POSITIONS[:index - 1] + positions + POSITIONS[index:]


def _swap_positions(first, second):
    listed = list(POSITIONS)
    listed[first - 1], listed[second - 1] = listed[second - 1], listed[first - 1]
    return tuple(listed)


def _swap_slices(first, second):
    listed = list(POSITIONS)
    a, b = listed[first - 1], listed[second - 1]
    listed[first - 1] = Position(a.ring, b.slices, a.port)
    listed[second - 1] = Position(b.ring, a.slices, b.port)
    return tuple(listed)


# each variant breaks one rule of the committed list; the fragment is what the error must say
FAILING = {
    "missing_tap_slice": (_replace(2, pad("sg13g2_IOPadIOVss", "IOVSS", "pitch_filler")),
                          "tap_slice stands nowhere"),
    "overlap_far_corner": (_replace(13, gap(["sg13g2_Filler2000"], 10)),
                           "position 13 (sg13g2_Filler2000 at x 885 um) runs to x 895 um and overlaps the corner "
                           "at 890 um"),
    "gap_before_corner": (_replace(13, gap(["sg13g2_Filler400"], 2)),
                          "leaving a gap of 3 um before the corner at 890 um"),
    "spacer_short": (_replace(1, gap(["sg13g2_Filler1000"], 4)),
                     "4 spacers (4 um) under a filler gap of 5 um, which takes 5"),
    "spacer_over": (_replace(13, gap(["sg13g2_Filler1000"], 6)),
                    "6 spacers (6 um) under a filler gap of 5 um, which takes 5"),
    "lsdn_at_pad": (_swap_slices(6, 10), "lsdn_x4 meets the pin padres, but shift_out is served at pad"),
    "lsup_at_padres": (_replace(9, pad(ANALOG, "shift_in", "lsup_x1")),
                       "lsup_x1 meets the pin pad, but shift_in is served at padres"),
    "feed_swapped": (_swap_slices(3, 4), "poc_feed meets the pin padres, but iovdd_core is served at pad"),
    "wrong_drive": (_swap_slices(6, 7), "shift_out takes lsup_x4, not lsup_x1"),
    "shifter_under_supply": (_swap_slices(8, 9), "lsdn_x1 meets the pin padres of an sg13g2_IOPadAnalog, but "
                                                 "stands under the supply pad sg13g2_IOPadVdd"),
    "isolation_under_analog": (_replace(9, pad(ANALOG, "shift_in", "iso_lo_x1")),
                               "iso_lo_x1 meets no pad pin, so it cannot serve the analog pad shift_in"),
    "pinless_under_filler_gap": (_replace(12, gap(["sg13g2_Filler10000", "sg13g2_Filler4000",
                                                   "sg13g2_Filler2000"], 0)), "has no slice under it"),
    "shifter_under_filler_gap": (_replace(12, Position(("sg13g2_Filler10000", "sg13g2_Filler4000",
                                                        "sg13g2_Filler2000"), ("lsup_x1",))),
                                 "lsup_x1 meets the pin pad of an sg13g2_IOPadAnalog, but stands under a filler gap"),
    "digital_pad": (_replace(8, pad("sg13g2_IOPadOut4mA", "status", "iso_lo_x1")),
                    "sg13g2_IOPadOut4mA is a digital pad"),
    "input_pad": (_replace(8, pad("sg13g2_IOPadIn", "clk", "iso_lo_x1")), "sg13g2_IOPadIn is a digital pad"),
    "corner_in_list": (_replace(1, Position(("sg13g2_Corner",), ("pitch_filler",))),
                       "the corners bound the side"),
    "unknown_port": (_replace(3, pad(ANALOG, "poc_in", "poc_feed")), "poc_in is not an analog port"),
    "port_twice": (_replace(4, pad(ANALOG, "iovdd_core", "iovdd_feed")),
                   "the analog port iovdd_core stands at 2 positions, not one"),
    "supply_port": (_replace(8, pad("sg13g2_IOPadVdd", "VSS", "iso_lo_x1")),
                    "the port of sg13g2_IOPadVdd is VDD, not VSS"),
    "poc_feed_west_of_iovdd_feed": (_swap_positions(3, 4),
                                    "lsup_en_x1 at position 5 (sg13g2_IOPadAnalog at x 245 um) does not abut poc_feed "
                                    "at position 3 (sg13g2_IOPadAnalog at x 85 um)"),
    "lsup_en_one_pad_east": (_swap_positions(5, 6),
                             "lsup_en_x1 at position 6 (sg13g2_IOPadAnalog at x 325 um) does not abut poc_feed"),
    "flipped": (_replace(5, Position((ANALOG,), ("lsup_en_x1",), "held_out", "MX")),
                "turns its slices to MX"),
}

PASSING = {
    "lsup_en_west_of_poc_feed": _swap_positions(3, 5),
    "pitch_filler_under_filler_gap": _replace(12, Position(("sg13g2_Filler10000", "sg13g2_Filler4000",
                                                            "sg13g2_Filler2000"), ("pitch_filler",))),
}
