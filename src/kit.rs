//! SKY130 facts that the sizer, the netlister and the tiler share.

// ---------------------------------------------------------------- devices

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const NFET_LVT: &str = "sky130_fd_pr__nfet_01v8_lvt";
pub const PFET_LVT: &str = "sky130_fd_pr__pfet_01v8_lvt";
pub const RES_HIGH_PO: &str = "sky130_fd_pr__res_high_po_0p35";
pub const CAP_MIM: &str = "sky130_fd_pr__cap_mim_m3_1";

/// res_high_po_0p35 comes in one body width.
pub const RES_WIDTH_UM: f64 = 0.35;

/// res_high_po_0p35 unit: two heads and a body of 995 Ohm/um at tt, 27 C (963 + 995 l Ohm).
/// Corners and temperature from ngspice op runs of the kit's model at l = 2 and 10 um: the
/// high corner moves the body by +10.1 % and the heads by +10.0 %, the low corner by -11.8
/// and -10.8 %; the body's temperature coefficient is 0.50e-3/K and the heads' 0.12e-3/K.
pub const RES_HEADS_OHM: f64 = 963.0;
pub const RES_BODY_OHM_PER_UM: f64 = 995.0;
pub const RES_BODY_HIGH: f64 = 0.101;
pub const RES_BODY_LOW: f64 = -0.118;
pub const RES_HEADS_HIGH: f64 = 0.100;
pub const RES_HEADS_LOW: f64 = -0.108;
pub const RES_BODY_TC_PER_K: f64 = 0.50e-3;
pub const RES_HEADS_TC_PER_K: f64 = 0.12e-3;

/// cap_mim_m3_1: 2.0 fF/um2 and 0.19 fF/um of perimeter, +-11.5 % at the corners.
/// Magic's generator draws no side under 2.0 um.
pub const MIM_FF_PER_UM2: f64 = 2.0;
pub const MIM_FF_PER_UM: f64 = 0.19;
pub const MIM_SPREAD: f64 = 0.115;
pub const MIM_MIN_UM: f64 = 2.0;

/// Current of one tail unit, uA. mpro_bias sets vtail for it, and the tail's current is a
/// whole number of units.
pub const UNIT_CURRENT_UA: f64 = 25.0;

// ---------------------------------------------------------------- GDS layers

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

const fn layer(layer: i16, datatype: i16) -> Layer {
    Layer { layer, datatype }
}

pub const LI: Layer = layer(67, 20);
pub const MCON: Layer = layer(67, 44);
pub const MET1: Layer = layer(68, 20);
pub const MET1_LABEL: Layer = layer(68, 5);
pub const MET1_PIN: Layer = layer(68, 16);
/// The kit names this cut plain "via". VIA1 keeps the numbering of the other cuts.
pub const VIA1: Layer = layer(68, 44);
pub const MET2: Layer = layer(69, 20);
pub const MET2_LABEL: Layer = layer(69, 5);
pub const MET2_PIN: Layer = layer(69, 16);
pub const VIA2: Layer = layer(69, 44);
pub const MET3: Layer = layer(70, 20);
pub const MET3_LABEL: Layer = layer(70, 5);
pub const MET3_PIN: Layer = layer(70, 16);
pub const VIA3: Layer = layer(70, 44);
pub const MET4: Layer = layer(71, 20);
pub const MET4_LABEL: Layer = layer(71, 5);
pub const MET4_PIN: Layer = layer(71, 16);
pub const VIA4: Layer = layer(71, 44);
pub const MET5: Layer = layer(72, 20);
pub const MET5_LABEL: Layer = layer(72, 5);
pub const MET5_PIN: Layer = layer(72, 16);

// ---------------------------------------------------------------- metals

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Metal {
    pub drawing: Layer,
    pub label: Layer,
    pub pin: Layer,
    pub least_width_um: f64,
    pub least_spacing_um: f64,
}

/// met1 to met5 in order, with the width and spacing rules (met1.1, met1.2 and so on).
pub const METALS: [Metal; 5] = [
    Metal { drawing: MET1, label: MET1_LABEL, pin: MET1_PIN, least_width_um: 0.14, least_spacing_um: 0.14 },
    Metal { drawing: MET2, label: MET2_LABEL, pin: MET2_PIN, least_width_um: 0.14, least_spacing_um: 0.14 },
    Metal { drawing: MET3, label: MET3_LABEL, pin: MET3_PIN, least_width_um: 0.30, least_spacing_um: 0.30 },
    Metal { drawing: MET4, label: MET4_LABEL, pin: MET4_PIN, least_width_um: 0.30, least_spacing_um: 0.30 },
    Metal { drawing: MET5, label: MET5_LABEL, pin: MET5_PIN, least_width_um: 1.60, least_spacing_um: 1.60 },
];

/// The cut from each metal to the next, met1 to met2 first.
pub const VIAS: [Layer; 4] = [VIA1, VIA2, VIA3, VIA4];

/// Metal `level`, 1 to 5.
pub fn metal(level: usize) -> Option<&'static Metal> {
    level.checked_sub(1).and_then(|index| METALS.get(index))
}

// ---------------------------------------------------------------- the tiler's small leaves

/// p-tap guard ring: width and the length of one segment, um
pub const GUARD_WIDTH_UM: f64 = 0.5;
pub const GUARD_LENGTH_UM: f64 = 5.0;

/// Edge dummy strip: height, length of one segment, poly pitch and poly width, um
pub const DUMMY_HEIGHT_UM: f64 = 1.6;
pub const DUMMY_LENGTH_UM: f64 = 5.0;
pub const DUMMY_PITCH_UM: f64 = 1.0;
pub const DUMMY_POLY_WIDTH_UM: f64 = 0.15;

/// Side of the via leaves' square landing pad on met1 to met4, um
pub const VIA_PAD_UM: [f64; 4] = [0.32, 0.40, 0.50, 0.50];

/// Height of via2's metal 2 pad, um. At 0.28 (0.04 over the cut) a gate track 0.42 um away
/// still passes the pad by 0.15 um; the pad keeps its 0.40 um width along the track.
pub const VIA2_MET2_HEIGHT_UM: f64 = 0.28;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn metal_levels_are_one_to_five() {
        assert_eq!(metal(0), None);
        assert_eq!(metal(6), None);
        assert_eq!(metal(1).unwrap().drawing, MET1);
        assert_eq!(metal(5).unwrap().pin, MET5_PIN);
        assert_eq!(metal(3).unwrap().least_width_um, 0.30);
    }

    // the kit's layer map: drawing 20, label 5, pin 16 on the metal's own layer number,
    // and each cut on the layer of the metal below it with datatype 44
    #[test]
    fn purposes_follow_the_layer_map() {
        for (index, m) in METALS.iter().enumerate() {
            let number = 68 + index as i16;
            assert_eq!(m.drawing, layer(number, 20));
            assert_eq!(m.label, layer(number, 5));
            assert_eq!(m.pin, layer(number, 16));
        }
        for (index, v) in VIAS.iter().enumerate() {
            assert_eq!(*v, layer(68 + index as i16, 44));
        }
        assert_eq!((LI, MCON), (layer(67, 20), layer(67, 44)));
    }

    #[test]
    fn no_two_layers_share_a_pair() {
        let mut all = vec![LI, MCON];
        all.extend(VIAS);
        for m in &METALS {
            all.extend([m.drawing, m.label, m.pin]);
        }
        let count = all.len();
        all.sort();
        all.dedup();
        assert_eq!(all.len(), count);
    }

    // at least its metal's width and least area (met1.6, met2.6, met3.6, met4.4a)
    #[test]
    fn via_pads_meet_their_metals_rules() {
        let least_area_um2 = [0.083, 0.0676, 0.24, 0.24];
        for (index, pad) in VIA_PAD_UM.iter().enumerate() {
            assert!(*pad >= METALS[index].least_width_um, "met{}", index + 1);
            assert!(pad * pad >= least_area_um2[index], "met{}", index + 1);
        }
    }
}
