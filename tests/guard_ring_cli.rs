mod common;

use common::amitilekit;
use std::path::{Path, PathBuf};

use amitilekit::geometry::Rect;
use amitilekit::layout::{Cell, Library};
use amitilekit::tech::layers;

fn case(name: &str) -> String {
    common::case("guard_ring", name)
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("amitilekit-ring-{}-{}", tag, std::process::id()));
    std::fs::remove_dir_all(&dir).ok();
    dir
}

fn check(gds: &str) -> (i32, String) {
    amitilekit(&["check", "guard-ring", "--gds", gds])
}

#[test]
fn generated_cells_pass() {
    let dir = scratch("built");
    let catalogue = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml");
    let catalogue = catalogue.to_str().unwrap();
    let out = dir.to_str().unwrap();
    let (code, text) = amitilekit(&["build", "--catalogue", catalogue, "--out", out]);
    assert_eq!(code, 0, "{}", text);
    let (code, text) = check(dir.join("gds/npn_quad_u2.gds").to_str().unwrap());
    assert_eq!(code, 0, "{}", text);
    assert!(text.contains("PASS"), "{}", text);
    assert!(
        text.ends_with("guard_ring: 1 passed, 0 failed\n"),
        "{}",
        text
    );
    let gds = dir.join("gds");
    let gds = gds.to_str().unwrap();
    let (code, text) = amitilekit(&[
        "check",
        "guard-ring",
        "--all",
        gds,
        "--catalogue",
        catalogue,
    ]);
    assert_eq!(code, 0, "{}", text);
    assert!(text.ends_with(" passed, 0 failed\n"), "{}", text);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn missing_garbled_or_deviceless_gds_fails() {
    let dir = scratch("bad");
    std::fs::create_dir_all(&dir).unwrap();
    let no_device = dir.join("no_device.gds");
    let mut cell = Cell::new("no_device");
    cell.rect(layers::METAL1, Rect::new(0, 0, 2000, 500));
    let mut library = Library::default();
    library.add(cell).unwrap();
    library.to_gds("no_device").save(&no_device).unwrap();

    // (file, text the output must hold)
    let cases = [
        (case("absent.gds"), "cannot read GDS"),
        (case("garbled.gds"), "cannot read GDS"),
        (
            no_device.display().to_string(),
            "no active device: nothing to check",
        ),
    ];
    for (gds, words) in cases {
        let (code, text) = check(&gds);
        assert_eq!(code, 1, "{}: {}", gds, text);
        assert!(text.contains("ERROR"), "{}: {}", gds, text);
        assert!(text.contains(words), "{}: {}", gds, text);
        assert!(text.contains("guard_ring: 0 passed, 1 failed"), "{}", text);
    }
    let (code, _) = amitilekit(&["check", "guard-ring"]);
    assert_eq!(code, 2);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_passive_cell_must_hold_no_device() {
    let dir = scratch("passive");
    std::fs::create_dir_all(&dir).unwrap();
    let entry = |name: &str, primitive: &str, params: &str| {
        format!(
            "[[cell]]\nname = \"{}\"\nblock = \"vco\"\npassive = true\nprimitive = \"{}\"\n{}\n\
             centroid = {{ matched = [\"R\"], dummies = 0 }}\n",
            name, primitive, params
        )
    };
    let text = entry(
        "string",
        "rppd_string",
        "w_um = 0.5\nl_um = 2.0\nsegments = 1\nconnection = \"series\"",
    ) + &entry("quad", "npn_quad", "unit_nx = 1");
    let catalogue = dir.join("cells.toml");
    std::fs::write(&catalogue, text).unwrap();
    let catalogue = catalogue.to_str().unwrap();
    let out = dir.to_str().unwrap();
    let (code, text) = amitilekit(&["build", "--catalogue", catalogue, "--out", out]);
    assert_eq!(code, 0, "{}", text);
    let gds = dir.join("gds");
    let (code, text) = amitilekit(&[
        "check",
        "guard-ring",
        "--all",
        gds.to_str().unwrap(),
        "--catalogue",
        catalogue,
    ]);
    assert_eq!(code, 1, "{}", text);
    assert!(text.contains("as the catalogue states"), "{}", text);
    assert!(
        text.contains("calls this cell passive, but it holds 4"),
        "{}",
        text
    );
    assert!(
        text.ends_with("guard_ring: 1 passed, 1 failed\n"),
        "{}",
        text
    );
    std::fs::remove_dir_all(&dir).ok();
}
