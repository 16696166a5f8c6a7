# Row template

from dataclasses import dataclass

from bitrue.rules import ENVELOPE, RuleError, Rules, load_envelope

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


@dataclass(frozen=True)
class Geometry:
    """Every length of the template in grid steps of the kit (5 nm)."""

    grid: float
    height: int
    site: int
    metal1_pitch: int
    metal2_pitch: int
    rail_half: int
    tap_half: int
    ring: int
    guard_pitch: int
    np_spacing: int
    strap: int

    active_space: int
    active_extension: int
    poly_space: int
    poly_endcap: int
    poly_to_active: int
    contact: int
    contact_space: int
    contact_in_active: int
    contact_in_poly: int
    poly_contact_to_active: int
    active_contact_to_poly: int
    metal1_width: int
    metal1_space: int
    metal1_endcap: int
    metal1_area: float
    via1: int
    via1_space: int
    via1_in_metal1: int
    via1_endcap_metal1: int
    metal2_width: int
    metal2_space: int
    via1_in_metal2: int
    via1_endcap_metal2: int
    metal2_area: float
    nwell_to_ptap: int
    nwell_over_ntap: int
    nwell_over_pactive: int
    nwell_to_nactive: int
    psd_over_pactive: int
    psd_over_ptap: int
    psd_to_nactive: int
    psd_to_ntap: int
    psd_over_pgate: int
    psd_to_ngate: int
    nwell_above_top: int
    edge_ptap_leg: int
    edge_ntap_leg: int
    edge_metal1: int
    rail_psd_beyond: int
    kit_nwell_bottom: int

    def um(self, units):
        return round(units * self.grid, 3)


def edge_insets(rules: Rules, path=ENVELOPE):
    """Insets from the cell edge that keep the rings clear of any kit neighbour."""
    report = load_envelope(path)
    try:
        layers = report["layers"]

        def least(layer):
            return min(layers[layer]["left_least"], layers[layer]["right_least"])

        nwell_reach, psd_reach = -least("NWell"), -least("pSD")
        activ_inside, metal1_inside = least("Activ"), least("Metal1")
        kit_nwell_bottom = report["nwell_bottom"]["highest"]
    except (KeyError, TypeError) as error:
        raise RuleError(f"{path}: can't read the envelope ({error!r})") from None
    return {
        "ptap_leg_inset": nwell_reach + rules.kit("NW_f"),
        "ntap_leg_inset": max(psd_reach + rules.kit("pSD_d1"), rules.kit("Act_b") - activ_inside, 0.0),
        "metal1_inset": max(rules.kit("M1_b") - metal1_inside, 0.0),
        "kit_nwell_bottom": kit_nwell_bottom,
    }


def geometry(rules: Rules, envelope=None) -> Geometry:
    kit, own = rules.kit_units, rules.own_units
    envelope = edge_insets(rules) if envelope is None else envelope
    return Geometry(
        grid=rules.grid,
        height=own("cell_height"),
        site=own("site_width"),
        metal1_pitch=own("metal1_pitch_y"),
        metal2_pitch=own("metal2_pitch_x"),
        rail_half=own("rail_width") // 2,
        tap_half=own("rail_tap_width") // 2,
        ring=own("ring_width"),
        guard_pitch=own("guard_contact_pitch"),
        np_spacing=own("np_spacing"),
        strap=own("strap_width"),
        active_space=kit("Act_b"),
        active_extension=kit("Act_c"),
        poly_space=kit("Gat_b"),
        poly_endcap=kit("Gat_c"),
        poly_to_active=kit("Gat_d"),
        contact=kit("Cnt_a"),
        contact_space=kit("Cnt_b"),
        contact_in_active=kit("Cnt_c"),
        contact_in_poly=kit("Cnt_d"),
        poly_contact_to_active=kit("Cnt_e"),
        active_contact_to_poly=kit("Cnt_f"),
        metal1_width=kit("M1_a"),
        metal1_space=kit("M1_b"),
        metal1_endcap=kit("M1_c1"),
        metal1_area=rules.kit("M1_d"),
        via1=kit("V1_a"),
        via1_space=kit("V1_b"),
        via1_in_metal1=kit("V1_c"),
        via1_endcap_metal1=kit("V1_c1"),
        metal2_width=kit("Mn_a"),
        metal2_space=kit("Mn_b"),
        via1_in_metal2=kit("Vn_c"),
        via1_endcap_metal2=kit("Vn_c1"),
        metal2_area=rules.kit("Mn_d"),
        nwell_to_ptap=kit("NW_f"),
        nwell_over_ntap=kit("NW_e"),
        nwell_over_pactive=kit("NW_c"),
        nwell_to_nactive=kit("NW_d"),
        psd_over_pactive=kit("pSD_c"),
        psd_over_ptap=kit("pSD_c1"),
        psd_to_nactive=kit("pSD_d"),
        psd_to_ntap=kit("pSD_d1"),
        psd_over_pgate=kit("pSD_i"),
        psd_to_ngate=kit("pSD_j"),
        nwell_above_top=own("nwell_above_top"),
        edge_ptap_leg=rules.units(round(envelope["ptap_leg_inset"], 3)),
        edge_ntap_leg=rules.units(round(envelope["ntap_leg_inset"], 3)),
        edge_metal1=rules.units(round(envelope["metal1_inset"], 3)),
        rail_psd_beyond=own("rail_psd_beyond"),
        kit_nwell_bottom=rules.units(round(envelope["kit_nwell_bottom"], 3)),
    )
