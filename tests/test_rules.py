"""Rule file tests."""

import copy
import tomllib

import pytest

from magtrack.rules import DEFAULT_PATH, RulesError, load_rules
from magtrack.techfile import TechFileError, check_rules, parse_deck, parse_drc

RULES = load_rules()


def _toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, int):
        return str(v)
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, list):
        return "[" + ", ".join(_toml_value(x) for x in v) + "]"
    raise TypeError(v)


def _dump(data) -> str:
    out = ["[kit]"] + [f"{k} = {_toml_value(v)}" for k, v in data["kit"].items()]
    for name, table in data["template"].items():
        out += ["", f"[template.{name}]"] + [f"{k} = {_toml_value(v)}" for k, v in table.items()]
    for rule in data["rule"]:
        out += ["", "[[rule]]"] + [f"{k} = {_toml_value(v)}" for k, v in rule.items()]
    return "\n".join(out) + "\n"


def _data():
    with open(DEFAULT_PATH, "rb") as f:
        return tomllib.load(f)


def _write(tmp_path, data, name="rules_case.toml"):
    p = tmp_path / name
    p.write_text(_dump(data))
    return p


def _rule(data, rule_id, context=None):
    for r in data["rule"]:
        if r["id"] == rule_id and (context is None or r["context"] == context):
            return r
    raise KeyError(rule_id)


# ---------------------------------------------------------------- the real file against the real kit

def test_every_rule_matches_the_kit():
    assert check_rules(RULES) == []


def test_required_rules_present():
    need = [
        "diff/tap.1", "diff/tap.2", "diff/tap.3", "diff/tap.4", "diff/tap.8", "diff/tap.9",
        "diff/tap.10", "diff/tap.11", "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
        "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.11",
        "licon.14", "li.1", "li.3", "li.5", "li.6", "mcon.1", "mcon.2", "met1.1", "met1.2",
        "met1.4", "met1.5", "met1.6", "via.1a + 2 * via.4a", "via.2 - 2 * via.4a",
        "nwell.1", "nwell.2a", "hvtp.4", "licon.9 + psdm.5a",
    ]
    missing = [i for i in need if i not in RULES.ids()]
    assert missing == []
    assert sorted(RULES.contexts("licon.11")) == sorted(["gate", "standard cell gate", "SRAM gate", "SONOS gate"])


def test_via1_composites_derive_from_deck_parts():
    cut, space = RULES.kit("via.1a_a"), RULES.kit("via.2")
    m1, m1_two = RULES.kit("via.4a"), RULES.kit("via.5a")
    m2, m2_two = RULES.kit("m2.4"), RULES.kit("m2.5")
    assert RULES.kit("via.1a + 2 * via.4a") == cut + 2 * m1
    assert RULES.kit("via.2 - 2 * via.4a") == space - 2 * m1
    assert RULES.kit("via.5a - via.4a") == m1_two - m1
    assert RULES.kit("met2.5 - met2.4") == m2_two - m2
    assert RULES.relaxed("via.1a + 2 * via.4a") == cut + 2 * RULES.relaxed("via.4a")
    assert RULES.relaxed("via.2 - 2 * via.4a") == RULES.relaxed("via.2") - 2 * RULES.relaxed("via.4a")


# ---------------------------------------------------------------- queries

def test_queries():
    assert RULES.grid == 5
    assert RULES.kit("li.3") == 170 and RULES.relaxed("li.3") >= 175
    assert RULES.kit("licon.11", "standard cell gate") == 50
    assert RULES.kit("licon.11", "SONOS gate") == 75
    r = RULES.rule("li.3")
    assert (r.id, r.kind, r.layers) == ("li.3", "spacing", ("li1",))
    with pytest.raises(Exception):
        r.kit = 1  # frozen


def test_several_contexts_need_one_named():
    with pytest.raises(RulesError, match="standard cell gate"):
        RULES.kit("licon.11")
    with pytest.raises(RulesError, match="no context"):
        RULES.kit("licon.11", "nokit gate")


def test_unknown_id_raises():
    with pytest.raises(RulesError, match="unknown rule ID"):
        RULES.kit("li.99")


def test_exact_size_has_no_relaxed_value():
    assert RULES.kit("licon.1") == 170
    with pytest.raises(RulesError, match="exact size"):
        RULES.relaxed("licon.1")


def test_templates():
    dense, t12 = RULES.template("dense"), RULES.template("12t")
    assert (dense.height, dense.site, dense.site_width) == (2720, "unithd", 460)
    assert (t12.height, t12.site, t12.site_width) == (4080, "mt12t", 460)
    assert (dense.nwell_bottom, dense.nsdm_top, dense.psdm_bottom) == (1305, 1015, 1355)
    for t in (dense, t12):
        assert (t.x_track_offset, t.x_track_pitch, t.y_track_offset, t.y_track_pitch) == (230, 460, 170, 340)
        assert t.height % t.y_track_pitch == 0
    # nfets and pfets both get more room in 12t: ndiff top under nsdm and away from the n-well; pdiff bottom
    enc = 125
    n_room = lambda t: min(t.nsdm_top - enc, t.nwell_bottom - RULES.kit("diff/tap.9"))
    p_room = lambda t: t.height - max(t.psdm_bottom + enc, t.nwell_bottom + RULES.kit("diff/tap.8"))
    assert n_room(t12) > n_room(dense) and p_room(t12) > p_room(dense)
    with pytest.raises(RulesError, match="unknown template"):
        RULES.template("nokit")


def test_twelve_track_band_heights_follow_their_arithmetic():
    # Each 12-track edge against the sums its comment in rules/sky130.toml states.
    dense, t12 = RULES.template("dense"), RULES.template("12t")
    kit, relaxed = RULES.kit, RULES.relaxed
    track = t12.y_track_pitch
    moved = {name: (getattr(t12, name) - getattr(dense, name)) / track
             for name in ("nwell_bottom", "nsdm_top", "psdm_bottom", "hvtp_bottom", "npc_bottom", "npc_top")}
    print(f"edges moved by tracks: {moved}")
    assert moved == {"nwell_bottom": 2, "nsdm_top": 2, "psdm_bottom": 3, "hvtp_bottom": 2, "npc_bottom": 2,
                     "npc_top": 3}

    # place the gate contact pair in the band
    enclosure = t12.npc_enclosure
    lower = (t12.npc_bottom + enclosure, t12.npc_bottom + enclosure + kit("licon.1"))
    upper = (lower[1] + kit("licon.2"), lower[1] + kit("licon.2") + kit("licon.1"))
    print(f"cuts at {lower} and {upper}, npc {t12.npc_bottom}..{t12.npc_top}")
    assert (lower, upper) == ((1755, 1925), (2095, 2265))
    assert t12.npc_top == upper[1] + enclosure and enclosure == dense.npc_enclosure == 100
    licon_9 = kit("licon.9 + psdm.5a") - kit("psd.5a")
    assert t12.psdm_bottom == upper[1] + licon_9 == 2375

    # check the diffusion limits at relaxed values, R21's li1 stack included
    stack = -relaxed("licon.5c") + relaxed("li.5") + relaxed("li.3") + relaxed("li.5")
    assert stack == 315
    ndiff_top = min(lower[0] - relaxed("licon.14"), lower[0] - stack, t12.nsdm_top - relaxed("nsd.5a"),
                    t12.nwell_bottom - relaxed("diff/tap.9"))
    pdiff_bottom = max(upper[1] + relaxed("licon.9 + psdm.5a"), upper[1] + stack,
                       t12.psdm_bottom + relaxed("psd.5a"), t12.nwell_bottom + relaxed("diff/tap.8"))
    print(f"ndiff up to {ndiff_top}, pdiff from {pdiff_bottom}")
    assert (ndiff_top, pdiff_bottom) == (1440, 2580)

    # keep at least hd's device room, taken at the kit's values
    dense_cut = dense.npc_bottom + dense.npc_enclosure
    dense_ndiff_top = dense_cut - kit("licon.14")
    dense_pdiff_bottom = dense.nwell_bottom + kit("diff/tap.8")
    assert (dense_ndiff_top, dense_pdiff_bottom) == (885, 1485)
    assert ndiff_top - dense_ndiff_top == 555
    assert (t12.height - pdiff_bottom) - (dense.height - dense_pdiff_bottom) == 265


# ---------------------------------------------------------------- loader validation

def test_relaxed_limit(tmp_path):
    data = _data()
    _rule(data, "li.3")["relaxed"] = 170
    with pytest.raises(RulesError, match=r"li\.3.*relaxed 170"):
        load_rules(_write(tmp_path, data))
    _rule(data, "li.3")["relaxed"] = 175
    assert load_rules(_write(tmp_path, data)).relaxed("li.3") == 175


def test_off_grid_fails(tmp_path):
    data = _data()
    _rule(data, "li.3")["kit"] = 172
    with pytest.raises(RulesError, match=r"li\.3.*off the 5 nm grid"):
        load_rules(_write(tmp_path, data))
    data = _data()
    data["template"]["12t"]["nwell_bottom_nm"] = 1987
    with pytest.raises(RulesError, match=r"template\.12t.*nwell_bottom_nm"):
        load_rules(_write(tmp_path, data))


def test_unknown_key_fails(tmp_path):
    data = _data()
    _rule(data, "li.3")["spacingg"] = 1
    with pytest.raises(RulesError, match="unknown key 'spacingg'"):
        load_rules(_write(tmp_path, data))


def test_missing_key_fails(tmp_path):
    data = _data()
    del _rule(data, "li.3")["kind"]
    with pytest.raises(RulesError, match=r"li\.3.*missing key 'kind'"):
        load_rules(_write(tmp_path, data))
    data = _data()
    del data["template"]["dense"]["npc_top_nm"]
    with pytest.raises(RulesError, match="missing key 'npc_top_nm'"):
        load_rules(_write(tmp_path, data))


def test_duplicate_fails(tmp_path):
    data = _data()
    data["rule"].append(copy.deepcopy(_rule(data, "li.3")))
    with pytest.raises(RulesError, match="duplicate"):
        load_rules(_write(tmp_path, data))


def test_unknown_layer_fails(tmp_path):
    data = _data()
    _rule(data, "li.3")["layers"] = ["li"]
    with pytest.raises(RulesError, match="unknown layer name 'li'"):
        load_rules(_write(tmp_path, data))


def test_garbled_rule_file_fails(tmp_path):
    p = tmp_path / "rules_garbled.toml"
    p.write_text("[kit\ntech = 1\n")
    with pytest.raises(RulesError, match="not valid TOML"):
        load_rules(p)
    with pytest.raises(RulesError, match="not found"):
        load_rules(tmp_path / "rules_absent.toml")


# ---------------------------------------------------------------- checks against the kit that must fail

def test_made_up_id_fails(tmp_path):
    data = _data()
    data["rule"].append({"id": "li.99", "kind": "spacing", "layers": ["li1"], "context": "made up",
                         "magic": "Local interconnect spacing", "kit": 170, "relaxed": 200})
    problems = check_rules(load_rules(_write(tmp_path, data)))
    assert len(problems) == 1 and "li.99" in problems[0]


def test_message_the_file_lacks_fails(tmp_path):
    data = _data()
    _rule(data, "li.3")["magic"] = "Local interconnect spaceing"
    problems = check_rules(load_rules(_write(tmp_path, data)))
    assert len(problems) == 1 and "li.3" in problems[0]


@pytest.mark.parametrize("kit, relaxed", [(175, 205), (165, 205)])
def test_kit_off_by_5_fails(tmp_path, kit, relaxed):
    data = _data()
    _rule(data, "li.3").update(kit=kit, relaxed=relaxed)
    problems = check_rules(load_rules(_write(tmp_path, data)))
    assert len(problems) == 1 and f"kit {kit} differs" in problems[0] and "170" in problems[0]


@pytest.mark.parametrize("kit", [375, 385])
def test_deck_value_off_by_5_fails(tmp_path, kit):
    data = _data()
    _rule(data, "hvtp.1").update(kit=kit, relaxed=450)
    problems = check_rules(load_rules(_write(tmp_path, data)))
    assert len(problems) == 1 and "hvtp.1" in problems[0] and "380" in problems[0]


def test_deck_id_the_deck_lacks_fails(tmp_path):
    data = _data()
    _rule(data, "npc.1")["id"] = "npc.99"
    problems = check_rules(load_rules(_write(tmp_path, data)))
    assert len(problems) == 1 and "npc.99" in problems[0]


def test_tech_path_missing_fails(tmp_path):
    with pytest.raises(TechFileError, match="does not exist"):
        check_rules(RULES, tech_path=tmp_path / "absent.tech")
    with pytest.raises(TechFileError, match="does not exist"):
        check_rules(RULES, deck_path=tmp_path / "absent.drc")


def test_kit_name_nokit_fails(tmp_path):
    data = _data()
    data["kit"]["tech"] = "$PDK_ROOT/nokit/libs.tech/magic/nokit.tech"
    rules = load_rules(_write(tmp_path, data))
    with pytest.raises(TechFileError, match="nokit.tech does not exist"):
        check_rules(rules)


def _tech_lines():
    return RULES.tech_path.read_text().splitlines(keepends=True)


def test_truncated_tech_file_fails(tmp_path):
    lines = _tech_lines()
    drc = next(i for i, ln in enumerate(lines) if ln.strip() == "drc")
    cut = tmp_path / "cut_in_drc.tech"
    cut.write_text("".join(lines[: drc + 200]))
    with pytest.raises(TechFileError, match="no closing 'end'"):
        check_rules(RULES, tech_path=cut)
    before = tmp_path / "cut_before_drc.tech"
    before.write_text("".join(lines[:drc]))
    with pytest.raises(TechFileError, match="no drc section"):
        check_rules(RULES, tech_path=before)


def test_empty_or_garbled_tech_file_fails(tmp_path):
    empty = tmp_path / "empty.tech"
    empty.write_text("")
    with pytest.raises(TechFileError, match="empty"):
        parse_drc(empty)
    lines = _tech_lines()
    i = next(i for i, ln in enumerate(lines) if "(li.1)" in ln and ln.split()[0] == "width")
    cases = [
        (" width *li 17O \"Local interconnect width < %d (li.1)\"\n", "not an integer"),
        (" widthh *li 170 \"Local interconnect width < %d (li.1)\"\n", "unknown drc keyword 'widthh'"),
        (" width *li 170 \\\n", "takes 2 to 2 arguments, has 5"),  # joins the next statement's words
        (" width *li 170 \"Local interconnect width < %d\" (li.1)\n", "text after the message"),
        (" width *li \"Local interconnect width < %d (li.1)\"\n", "takes 2 to 2 arguments, has 1"),
    ]
    for n, (line, error) in enumerate(cases):
        garbled = tmp_path / f"garbled_{n}.tech"
        garbled.write_text("".join(lines[:i] + [line] + lines[i + 1:]))
        with pytest.raises(TechFileError, match=error):
            parse_drc(garbled)
    empty_drc = tmp_path / "empty_drc.tech"
    empty_drc.write_text("tech\n sky130A\nend\n\ndrc\n style drc\nend\n")
    with pytest.raises(TechFileError, match="holds no rules"):
        parse_drc(empty_drc)


def test_tech_parser_reads_continuations_and_variants(tmp_path):
    tech = tmp_path / "case.tech"
    tech.write_text(
        "tech\n t\nend\n\ndrc\n"
        " variants (fast)\n"
        "# comment \"x (li.3)\"\n"
        " spacing a b \\\n\t170 touching_ok \\\n\t\"A spacing < %d (li.3)\"\n"
        " variants (full)\n"
        " width a 180 \"A width < %d (li.1)\"\n"
        " exact_overlap a\n"
        "end\n"
    )
    rules = parse_drc(tech)
    assert [(r.rule_id, r.value, r.line, r.variants) for r in rules] == [
        ("li.3", 170, 8, "(fast)"), ("li.1", 180, 12, "(full)")]


def test_garbled_deck_fails(tmp_path):
    empty = tmp_path / "empty.drc"
    empty.write_text("\n")
    with pytest.raises(TechFileError, match="empty"):
        parse_deck(empty)
    bad = tmp_path / "bad.drc"
    bad.write_text('npc.width(0.27, euclidian).output(npc_id, "npc.1 : min. npc width : 0.27um")\n')
    with pytest.raises(TechFileError, match="cannot parse"):
        parse_deck(bad)
    none = tmp_path / "none.drc"
    none.write_text("npc = polygons(95, 20)\n")
    with pytest.raises(TechFileError, match="no .output"):
        parse_deck(none)


def test_deck_message_and_check_disagree(tmp_path):
    deck = tmp_path / "case.drc"
    text = RULES.deck_path.read_text().replace("npc.width(0.27, euclidian)", "npc.width(0.25, euclidian)")
    deck.write_text(text)
    problems = check_rules(RULES, deck_path=deck)
    assert len(problems) == 1 and "npc.1" in problems[0] and "not in its check" in problems[0]


def test_exact_size_validation(tmp_path):
    data = _data()
    _rule(data, "licon.1")["relaxed"] = 175
    with pytest.raises(RulesError, match=r"licon\.1.*exact size carries no relaxed"):
        load_rules(_write(tmp_path, data))
    data = _data()
    del _rule(data, "li.3")["relaxed"]
    with pytest.raises(RulesError, match=r"li\.3.*missing key 'relaxed'"):
        load_rules(_write(tmp_path, data))


def test_message_matching_several_values_fails(tmp_path):
    data = _data()
    _rule(data, "licon.11", "gate")["magic"] = "Diffusion contact to"  # lines of 55, 50, 40 and 75 nm
    problems = check_rules(load_rules(_write(tmp_path, data)))
    assert len(problems) == 1 and "several values" in problems[0]
