// The committed gm/ID tables against a second ngspice simulation, and gamma against a
// two-point slope.
use std::path::{Path, PathBuf};
use std::process::Command;

use veering::gamma;
use veering::gmid::{self, Row, Table, CORNERS, LENGTHS, TEMPERATURES, VDS, VGS_STEPS, VSB};

fn table(corner: &str, temperature: i32) -> Table {
    let path = Path::new("tables").join(gmid::table_name(corner, temperature));
    Table::load(&path).unwrap()
}

fn row_at(t: &Table, l: f64, vgs: f64, vds: f64, vsb: f64) -> Row {
    *t.curve(l, vds, vsb)
        .unwrap()
        .iter()
        .find(|r| (r.vgs - vgs).abs() < 1e-9)
        .expect("VGS on the grid")
}

#[test]
fn every_table_is_whole() {
    for corner in CORNERS {
        for temperature in TEMPERATURES {
            let t = table(corner, temperature);
            assert_eq!(t.curves.len(), LENGTHS.len() * VDS.len() * VSB.len(), "{}", t.source);
            for curve in t.curves.values() {
                assert_eq!(curve.len(), VGS_STEPS + 1, "{}", t.source);
            }
        }
    }
}

/// One bias point: operating values from an op analysis and both capacitances from
/// the imaginary part of an AC current at 1 MHz.
fn second_simulation(corner: &str, temperature: i32, l: f64, vgs: f64, vds: f64, vsb: f64) -> [f64; 5] {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let models = format!("{root}/sky130A/libs.tech/combined/sky130.lib.spice");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("gmid_op_{corner}_{temperature}"));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n").unwrap();
    let device = |q: &str| gmid::vector_name(q);
    let deck = format!(
        "* one bias point of nfet_01v8\n\
         .lib {models} {corner}\n\
         .temp {temperature}\n\
         XM1 d g 0 b sky130_fd_pr__nfet_01v8 W=3.5 L={l} nf=1\n\
         vd d 0 dc {vds} ac 0\n\
         vg g 0 dc {vgs} ac 1\n\
         vb b 0 -{vsb}\n\
         .control\n\
         op\n\
         print {id} {gm} {gds}\n\
         ac lin 1 1e6 1e6\n\
         let cgate = -imag(i(vg))/(2*pi*1e6)\n\
         print cgate\n\
         alter vg ac = 0\n\
         alter vd ac = 1\n\
         ac lin 1 1e6 1e6\n\
         let cdrain = -imag(i(vd))/(2*pi*1e6)\n\
         print cdrain\n\
         .endc\n\
         .end\n",
        id = device("id"),
        gm = device("gm"),
        gds = device("gds"),
    );
    std::fs::write(folder.join("op.sp"), deck).unwrap();
    let out = Command::new("ngspice").args(["-b", "op.sp"]).current_dir(&folder).output().expect("ngspice runs");
    let text = String::from_utf8_lossy(&out.stdout);
    let value = |name: &str| -> f64 {
        text.lines()
            .find_map(|l| l.trim().strip_prefix(&format!("{name} = ")))
            .unwrap_or_else(|| panic!("no {name} in the ngspice output:\n{text}"))
            .trim()
            .parse()
            .unwrap()
    };
    [value(&device("id")), value(&device("gm")), value(&device("gds")), value("cgate"), value("cdrain")]
}

fn within(name: &str, table: f64, simulated: f64, tolerance: f64) {
    let error = (table - simulated) / simulated;
    println!("{name}: table {table:.6e}, second simulation {simulated:.6e} ({:+.3} %)", 100.0 * error);
    assert!(error.abs() <= tolerance, "{name}: table {table:.6e}, second simulation {simulated:.6e} ({:.3} %)", 100.0 * error);
}

#[test]
fn table_matches_a_second_simulation() {
    for (corner, temperature, l, vgs, vds, vsb) in [("tt", 27, 0.15, 0.8, 0.6, 0.3), ("ss", -40, 0.5, 0.9, 0.9, 0.6)] {
        let r = row_at(&table(corner, temperature), l, vgs, vds, vsb);
        let [id, gm, gds, cgate, cdrain] = second_simulation(corner, temperature, l, vgs, vds, vsb);
        let w = gmid::WIDTH;
        within("id/W", r.id_w, id / w, 0.01);
        within("gm/ID", r.gm_id, gm / id, 0.01);
        within("gds/ID", r.gds_id, gds / id, 0.01);
        within("cgg/W", r.cgg_w, cgate / w, 0.01);
        within("cdd/W", r.cdd_w, cdrain / w, 0.01);
        within("fT", r.ft, gm / (2.0 * std::f64::consts::PI * cgate), 0.01);
    }
}

#[test]
fn gamma_against_a_two_point_slope() {
    // pair device W 14 L 0.15 at VDS 0.9, VSB 0.6, design current 175 uA
    let t = table("tt", 27);
    let (width, center) = (14.0, 175e-6);
    let points = gamma::device_points(&t, width, 0.15, 0.9, 0.6).unwrap();
    let fit = gamma::fit(&points, center).unwrap();

    // the rows nearest the ends of the decade each side, slope of ln I against ln gm
    let curve = t.curve(0.15, 0.9, 0.6).unwrap();
    let nearest = |target: f64| {
        *curve
            .iter()
            .min_by(|a, b| {
                let da = (a.id_w * width / target).ln().abs();
                let db = (b.id_w * width / target).ln().abs();
                da.total_cmp(&db)
            })
            .unwrap()
    };
    let (low, high) = (nearest(center / 10.0), nearest(center * 10.0));
    let current = |r: &Row| r.id_w * width;
    let slope = (current(&high) / current(&low)).ln()
        / ((high.gm_id * current(&high)) / (low.gm_id * current(&low))).ln();
    within("gamma", fit.gamma, slope, 0.02);
}
