use std::path::Path;
use terac::array::{self, spread::Includes};

#[test]
fn scratch() {
    let inc = std::fs::read_to_string("benches/body_noise.inc").unwrap();
    let card = std::fs::read_to_string("/tmp/card/card.inc").unwrap();
    let includes = Includes { ngspice: inc, card };
    for u in [8, 9, 10, 11, 12, 13, 14] {
        let path = format!("/tmp/c1exp/c1_{u}.toml");
        let path = Path::new(&path);
        let desc = array::read(path).unwrap();
        let (corners, spread) = array::measure(&desc, path, &includes, Path::new("/tmp/c1exp/run")).unwrap();
        let excess = |_m: &array::spread::Measured| [0.013; 4];
        let t = array::size_trim(&desc, path, &corners, &spread, &excess).unwrap();
        let units = t.counts.base + t.counts.segments.iter().sum::<usize>();
        println!("unit {u}: form {} margin {:.4} levels {:?} counts {:?} units/side at code3 {} spread {:.3}", t.design.form.name(), t.margin(), t.design.levels, t.counts, units, array::trim::spread(&t.points));
        if u == 10 { print!("{}", array::coverage_table(&desc, &t)); }
    }
}
