//! mpro_bias: the bias cell's template, its sizes and its connections.
//!
//! vtail comes from the 20 uA into ibias through a cascoded 1:4 NMOS mirror and a 1:3 PMOS
//! mirror into a diode of nine unit-sized fingers; a clamp lifts vtail at power-up and turns
//! itself off once vtail is up. vref is a resistor divider at a fixed ratio of vdd, whose
//! source resistance sets how fast vref recovers from the steering pairs' gate charge.

use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::kit::{self, NFET, NFET_LVT, PFET_LVT};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: usize,
}

/// The bias's own devices (design review DR16): never the tail's unit entry, so a change of
/// the tail unit does not move the bias with it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BiasSizes {
    pub ibias_ua: f64,
    pub unit_current_ua: f64,
    pub vref_ratio: f64,
    pub vref_source_ohm: f64,
    pub mos: BTreeMap<String, Mos>,
    /// res_high_po_0p35 lengths; every resistor is one 0.35 um wide body
    pub res_l_um: BTreeMap<String, f64>,
}

enum Nets {
    /// drain, gate, source, body
    Mos([&'static str; 4]),
    /// the two ends; the body terminal is vss
    Res([&'static str; 2]),
}

/// The cell in netlist order: name, nets, and the label of the group the part opens
/// ({ratio} is the divider's ratio).
const PARTS: [(&str, Nets, &str); 15] = [
    ("XN1", Nets::Mos(["ibias", "ibias", "vss", "vss"]), "ibias diode and its 1:4 mirror, cascoded"),
    ("XN2", Nets::Mos(["n2", "ibias", "vss", "vss"]), ""),
    ("XNC", Nets::Mos(["pa", "gc", "n2", "vss"]), ""),
    ("XGD", Nets::Mos(["gc", "gc", "gx", "vss"]), "cascode gate"),
    ("XGR", Nets::Mos(["gx", "gx", "vss", "vss"]), ""),
    ("XRG", Nets::Res(["vdd", "gc"]), ""),
    ("XP1", Nets::Mos(["pa", "pa", "vdd", "vdd"]), "PMOS mirror 1:3 into the vtail diode"),
    ("XP2", Nets::Mos(["vtail", "pa", "vdd", "vdd"]), ""),
    ("XND", Nets::Mos(["vtail", "vtail", "vss", "vss"]), ""),
    ("XKP", Nets::Mos(["gk", "vtail", "vss", "vss"]), "start-up clamp, off once vtail is up"),
    ("XMK", Nets::Mos(["vdd", "gk", "vtail", "vss"]), ""),
    ("XKB", Nets::Mos(["pa", "gk", "vss", "vss"]), ""),
    ("XRK", Nets::Res(["vdd", "gk"]), ""),
    ("XR1", Nets::Res(["vdd", "vref"]), "vref divider, {ratio} vdd"),
    ("XR2", Nets::Res(["vref", "vss"]), ""),
];

fn is_mos(name: &str) -> bool {
    PARTS.iter().any(|(n, nets, _)| *n == name && matches!(nets, Nets::Mos(_)))
}

fn is_res(name: &str) -> bool {
    PARTS.iter().any(|(n, nets, _)| *n == name && matches!(nets, Nets::Res(_)))
}

const VREF_RATIO: f64 = 0.67;
/// Thevenin resistance of the divider. The steering pairs' gate charge kicks vref when
/// vtail turns the tails on, and the tails' PMOS mirrors keep pulling it through the
/// pairs' Cgd for a few ns, so the error is about that current times this resistance.
const VREF_SOURCE_OHM: f64 = 1500.0;
const IBIAS_UA: f64 = 20.0;

fn mos(device: &str, w_um: f64, l_um: f64, fingers: usize) -> Mos {
    Mos { device: device.to_string(), w_um, l_um, fingers }
}

/// Resistor length in um for a resistance, by the sizer's model of res_high_po_0p35
/// (heads plus body), on the 0.01 um grid.
fn length_for(ohm: f64) -> f64 {
    ((ohm - kit::RES_HEADS_OHM) / kit::RES_BODY_OHM_PER_UM * 100.0).round() / 100.0
}

/// The template with the divider sized for its ratio and source resistance.
pub fn template() -> BiasSizes {
    let mut m = BTreeMap::new();
    for (name, part) in [
        ("XN1", mos(NFET, 2.0, 0.5, 1)),
        ("XN2", mos(NFET, 8.0, 0.5, 4)),
        ("XNC", mos(NFET_LVT, 8.0, 0.15, 2)),
        ("XGD", mos(NFET_LVT, 2.0, 0.15, 1)),
        ("XGR", mos(NFET, 2.0, 0.5, 1)),
        ("XP1", mos(PFET_LVT, 10.0, 0.65, 2)),
        ("XP2", mos(PFET_LVT, 30.0, 0.65, 6)),
        ("XND", mos(NFET, 18.0, 0.5, 9)),
        ("XKP", mos(NFET, 8.0, 0.5, 4)),
        ("XMK", mos(NFET_LVT, 4.0, 0.15, 2)),
        ("XKB", mos(NFET, 2.0, 0.5, 1)),
    ] {
        m.insert(name.to_string(), part);
    }
    let mut r = BTreeMap::new();
    r.insert("XRG".to_string(), 50.0);
    r.insert("XRK".to_string(), 40.0);
    r.insert("XR1".to_string(), length_for(VREF_SOURCE_OHM / VREF_RATIO));
    r.insert("XR2".to_string(), length_for(VREF_SOURCE_OHM / (1.0 - VREF_RATIO)));
    BiasSizes {
        ibias_ua: IBIAS_UA,
        unit_current_ua: kit::UNIT_CURRENT_UA,
        vref_ratio: VREF_RATIO,
        vref_source_ohm: VREF_SOURCE_OHM,
        mos: m,
        res_l_um: r,
    }
}

/// Every device of the cell must have its size, and no other name may be there.
pub fn check(b: &BiasSizes, source: &str) -> Result<(), String> {
    for (name, nets, _) in &PARTS {
        let (present, table) = match nets {
            Nets::Mos(_) => (b.mos.contains_key(*name), "mos"),
            Nets::Res(_) => (b.res_l_um.contains_key(*name), "res_l_um"),
        };
        if !present {
            return Err(format!("{source}: bias.{table} has no {name}"));
        }
    }
    if let Some(name) = b.mos.keys().find(|k| !is_mos(k)) {
        return Err(format!("{source}: bias.mos.{name} is not a device of mpro_bias"));
    }
    if let Some(name) = b.res_l_um.keys().find(|k| !is_res(k)) {
        return Err(format!("{source}: bias.res_l_um.{name} is not a resistor of mpro_bias"));
    }
    Ok(())
}

/// The cell's lines between .subckt and .ends; sizes through `number`.
pub fn body(b: &BiasSizes, number: impl Fn(f64) -> String) -> String {
    let mut out = String::new();
    for (name, nets, label) in &PARTS {
        if !label.is_empty() {
            out.push_str(&format!("* {}\n", label.replace("{ratio}", &number(b.vref_ratio))));
        }
        match nets {
            Nets::Mos([d, g, s, body]) => {
                let p = &b.mos[*name];
                out.push_str(&format!(
                    "{name} {d} {g} {s} {body} {} W={} L={} nf={}\n",
                    p.device,
                    number(p.w_um),
                    number(p.l_um),
                    p.fingers
                ));
            }
            Nets::Res([a, z]) => {
                let l = number(b.res_l_um[*name]);
                out.push_str(&format!("{name} {a} {z} vss {} l={l}\n", kit::RES_HIGH_PO));
            }
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn divider_gives_its_ratio_and_source_resistance() {
        let b = template();
        let r = |l: f64| kit::RES_HEADS_OHM + kit::RES_BODY_OHM_PER_UM * l;
        let (r1, r2) = (r(b.res_l_um["XR1"]), r(b.res_l_um["XR2"]));
        assert!((r2 / (r1 + r2) - VREF_RATIO).abs() < 0.002, "{}", r2 / (r1 + r2));
        assert!((r1 * r2 / (r1 + r2) - VREF_SOURCE_OHM).abs() < 10.0);
        // by hand: 1500 / 0.67 = 2238.8 ohm, (2238.8 - 963) / 995 = 1.28 um
        assert_eq!(b.res_l_um["XR1"], 1.28);
        assert_eq!(b.res_l_um["XR2"], 3.6);
    }

    #[test]
    fn check_names_a_missing_and_an_extra_device() {
        let mut b = template();
        assert!(check(&b, "d").is_ok());
        b.mos.remove("XKB");
        assert_eq!(check(&b, "d").unwrap_err(), "d: bias.mos has no XKB");
        let mut b = template();
        b.res_l_um.insert("XR9".into(), 1.0);
        assert_eq!(check(&b, "d").unwrap_err(), "d: bias.res_l_um.XR9 is not a resistor of mpro_bias");
        let mut b = template();
        b.res_l_um.remove("XR2");
        assert_eq!(check(&b, "d").unwrap_err(), "d: bias.res_l_um has no XR2");
    }

    #[test]
    fn every_device_is_written_once() {
        let b = template();
        let text = body(&b, |v| format!("{v}"));
        for (name, _, _) in &PARTS {
            assert_eq!(text.lines().filter(|l| l.starts_with(&format!("{name} "))).count(), 1, "{name}");
        }
    }
}
