mod common;

use common::amitilekit;
use std::path::PathBuf;

fn case(name: &str) -> String {
    common::case("centroid", name)
}

#[test]
fn generated_quad_passes() {
    let dir = std::env::temp_dir().join(format!("amitilekit-cli-{}", std::process::id()));
    let catalogue = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells.toml");
    let (code, text) = amitilekit(&[
        "build",
        "--catalogue",
        catalogue.to_str().unwrap(),
        "--out",
        dir.to_str().unwrap(),
        "npn_quad_u2",
    ]);
    assert_eq!(code, 0, "{}", text);
    let gds = dir.join("gds/npn_quad_u2.gds");
    let gds = gds.to_str().unwrap();
    // (extra arguments, exit code, text the output must hold)
    let cases: [(&[&str], i32, &str); 3] = [
        (&["--match", "Q1,Q2"], 0, "PASS"),
        // a device that is not in the array is an error, not a pass
        (&["--match", "Q1,Q3"], 1, "Q3"),
        // the quad has no dummy, so asking for one fails
        (&["--match", "Q1,Q2", "--dummies", "1"], 1, "dummy"),
    ];
    for (extra, want, words) in cases {
        let mut args = vec!["check", "centroid", "--gds", gds];
        args.extend_from_slice(extra);
        let (code, text) = amitilekit(&args);
        assert_eq!(code, want, "{:?}: {}", extra, text);
        assert!(text.contains(words), "{:?}: {}", extra, text);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn garbled_or_missing_gds_fails() {
    let (code, text) = amitilekit(&[
        "check",
        "centroid",
        "--gds",
        &case("garbled.gds"),
        "--match",
        "Q1,Q2",
    ]);
    assert_eq!(code, 1, "{}", text);
    assert!(text.contains("ERROR"));
    let (code, _) = amitilekit(&[
        "check",
        "centroid",
        "--gds",
        &case("absent.gds"),
        "--match",
        "Q1,Q2",
    ]);
    assert_eq!(code, 1);
    let (code, _) = amitilekit(&["check", "centroid", "--gds", &case("garbled.gds")]);
    assert_eq!(code, 2);
}
