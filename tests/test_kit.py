import pytest

from autra import kit as kits


def test_unknown_kit_is_refused():
    with pytest.raises(kits.ParameterError, match="kit='nokit'"):
        kits.load("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kits, "_loaded", {})
    with pytest.raises(kits.KitError, match="PDK_ROOT"):
        kits.load("ihp-sg13g2")


def test_rules_and_layers_come_from_the_kit(kit, layout):
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.layers["Metal1.pin"] == (8, 2)
    assert kit.layers["pSD.drawing"] == (14, 0)
    with pytest.raises(kits.KitError, match="nokit_rule"):
        kit.rule("nokit_rule")
    with pytest.raises(kits.KitError, match="Nolayer.drawing"):
        kit.layer(layout, "Nolayer.drawing")


def test_unknown_pcell(kit, layout):
    with pytest.raises(kits.KitError, match="nokit_device"):
        kit.pcell(layout, "nokit_device")
