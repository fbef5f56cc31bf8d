"""Drawing numbers of the generator, in nm, taken from the rule table and the row template."""

from __future__ import annotations

from dataclasses import dataclass

from . import rules as rules_module
from . import template as template_module
from .geometry import nm, snap_up


@dataclass(frozen=True)
class Tech:
    # row
    height: int
    site: int
    nfet_bottom: int
    pfet_top: int
    band: tuple          # npc band (y0, y1)
    layers: dict
    li_rail: tuple
    li_rail_top: tuple
    met1_rails: dict
    rail_mcon: tuple     # offset, pitch, size
    nwell: tuple
    nwell_overhang: int
    nsdm: tuple
    psdm: tuple
    hvtp: tuple
    npc: tuple
    li_tracks: dict
    met1_tracks: dict

    # front end
    poly_width: int
    poly_space: int
    poly_diff_space: int
    poly_endcap: int
    diff_extension: int
    diff_space: int
    licon: int
    licon_space: int
    diff_enclosure: int
    diff_enclosure_end: int
    poly_enclosure: int
    poly_enclosure_end: int
    licon_gate_space: int
    poly_licon_diff_space: int
    poly_licon_pdiff_space: int
    licon_npc_space: int

    # local interconnect and metal 1
    li_width: int
    li_space: int
    li_enclosure_end: int
    li_area: int
    mcon: int
    mcon_space: int
    m1_width: int
    m1_space: int
    m1_enclosure: int
    m1_enclosure_end: int
    m1_area: int

    # Gate pitches take the half-lengths of the two gate lines that face each other across the
    # gap: the right half of the left gate and the left half of the right one.

    def contacted_pitch(self, left: int, right: int) -> int:
        return left + 2 * self.licon_gate_space + self.licon + right

    def shared_pitch(self, left: int, right: int) -> int:
        return left + self.poly_space + right

    def stepped_pitch(self, left: int, right: int) -> int:
        return left + self.poly_diff_space + self.diff_extension + right

    @property
    def diff_end(self) -> int:
        """Diffusion past a gate edge at the end of an island, with its contact."""
        return max(self.diff_extension, self.licon_gate_space + self.licon + self.diff_enclosure)

    def break_pitch(self, left: int, right: int) -> int:
        return left + 2 * self.diff_end + self.diff_space + right

    def open_pitch(self, left: int, right: int) -> int:
        return left + self.diff_end + self.poly_diff_space + right

    @property
    def break_slack(self) -> int:
        """How much longer a break is than a shared gap between the same two gates."""
        return 2 * self.diff_end + self.diff_space - self.poly_space

    def edge_margin(self, half: int) -> int:
        """First gate centre from the cell edge when its row starts there."""
        return half + self.diff_end + snap_up(self.diff_space // 2)

    def open_edge(self, half: int) -> int:
        """First gate centre from the cell edge when its row is empty there."""
        return half + snap_up(self.poly_space // 2)

    @property
    def pad_size(self) -> tuple:
        """Poly contact pad (x, y): the larger enclosure is taken vertically."""
        return (self.licon + 2 * self.poly_enclosure, self.licon + 2 * self.poly_enclosure_end)

    @property
    def pad_centre_y(self) -> int:
        return (self.band[0] + self.band[1]) // 2


def load(rules_path=None, template_path=None) -> Tech:
    rules = rules_module.load(rules_path)
    row = template_module.load(template_path)
    value = lambda name: nm(rules.value(name))
    pair = lambda span: (nm(span[0]), nm(span[1]))
    return Tech(
        height=nm(row.height),
        site=nm(row.site),
        nfet_bottom=nm(row.nfet_band_bottom),
        pfet_top=nm(row.pfet_band_top),
        band=(nm(row.npc[0]), nm(row.npc[1])),
        layers={name: tuple(spec) for name, spec in row.layers.items()},
        li_rail=pair(row.li1_rails["VGND"]),
        li_rail_top=pair(row.li1_rails["VPWR"]),
        met1_rails={net: pair(span) for net, span in row.met1_rails.items()},
        rail_mcon=(nm(row.rail_mcon_offset), nm(row.rail_mcon_pitch), nm(row.rail_mcon_size)),
        nwell=pair(row.nwell),
        nwell_overhang=nm(row.nwell_overhang),
        nsdm=pair(row.nsdm),
        psdm=pair(row.psdm),
        hvtp=pair(row.hvtp),
        npc=pair(row.npc),
        li_tracks={axis: pair(track) for axis, track in row.li1_tracks.items()},
        met1_tracks={axis: pair(track) for axis, track in row.met1_tracks.items()},
        poly_width=value("poly.1a"),
        poly_space=value("poly.2"),
        poly_diff_space=value("poly.4"),
        poly_endcap=value("poly.8"),
        diff_extension=value("poly.7"),
        diff_space=value("difftap.3"),
        licon=value("licon.1"),
        licon_space=value("licon.2"),
        diff_enclosure=value("licon.5a"),
        diff_enclosure_end=value("licon.5c"),
        poly_enclosure=value("licon.8"),
        poly_enclosure_end=value("licon.8a"),
        licon_gate_space=value("licon.11"),
        poly_licon_diff_space=value("licon.14"),
        poly_licon_pdiff_space=value("licon.9+psdm.5a"),
        licon_npc_space=value("licon.4"),
        li_width=value("li.1"),
        li_space=value("li.3"),
        li_enclosure_end=value("li.5"),
        li_area=nm(rules.value("li.6") * 1000),
        mcon=value("ct.1_a"),
        mcon_space=value("ct.2"),
        m1_width=value("m1.1"),
        m1_space=value("m1.2"),
        m1_enclosure=value("m1.4"),
        m1_enclosure_end=value("m1.5"),
        m1_area=nm(rules.value("m1.6") * 1000),
    )
