//! MOS flavours and model bins

use std::sync::OnceLock;

use crate::error::{Error, Result};

const PREFIX: &str = "sky130_fd_pr__";
const TABLE_PATH: &str = "src/tech/mos_bins.tsv";
const TABLE_HEADER: &str = "model\tlmin_nm\tlmax_nm\twmin_nm\twmax_nm";

/// The 1.8 V MOS devices of the kit
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Flavour {
    Nfet,
    Pfet,
    NfetLvt,
    PfetLvt,
}

impl Flavour {
    pub const ALL: [Flavour; 4] = [
        Flavour::Nfet,
        Flavour::Pfet,
        Flavour::NfetLvt,
        Flavour::PfetLvt,
    ];

    /// Look up a flavour by the kit's model name or by the name without the kit prefix
    pub fn parse(name: &str) -> Result<Flavour> {
        let short = name.strip_prefix(PREFIX).unwrap_or(name);
        Flavour::ALL
            .iter()
            .copied()
            .find(|f| f.name() == short)
            .ok_or_else(|| Error::Flavour {
                value: name.to_string(),
                allowed: Flavour::ALL
                    .iter()
                    .map(|f| f.name())
                    .collect::<Vec<_>>()
                    .join(", "),
            })
    }

    /// The kit's subcircuit
    pub fn model(self) -> &'static str {
        match self {
            Flavour::Nfet => "sky130_fd_pr__nfet_01v8",
            Flavour::Pfet => "sky130_fd_pr__pfet_01v8",
            Flavour::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            Flavour::PfetLvt => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }

    /// The model name without the kit's prefix, as the device tables name it
    pub fn name(self) -> &'static str {
        &self.model()[PREFIX.len()..]
    }

    /// Whether the device sits in an n-well
    pub fn is_p(self) -> bool {
        matches!(self, Flavour::Pfet | Flavour::PfetLvt)
    }

    /// Whether the low-threshold marker is drawn
    pub fn is_lvt(self) -> bool {
        matches!(self, Flavour::NfetLvt | Flavour::PfetLvt)
    }

    pub fn least_w_nm(self) -> i64 {
        420
    }

    pub fn least_l_nm(self) -> i64 {
        match self {
            Flavour::PfetLvt => 350,
            _ => 150,
        }
    }

    /// Refuse a finger width or length in nm below the least or served by no model bin
    ///
    /// ngspice compares the width of one finger (w/nf under ngbehavior=hsa) and the length
    /// with each bin as lmin <= l < lmax and wmin <= w < wmax, with no tolerance.
    pub fn check_size(self, w_nm: i64, l_nm: i64) -> Result<()> {
        // Least sizes
        if w_nm < self.least_w_nm() {
            return Err(refusal(
                "w",
                w_nm,
                format!(
                    "is below the least width of {} um for {}",
                    um(self.least_w_nm()),
                    self.name()
                ),
            ));
        }
        if l_nm < self.least_l_nm() {
            return Err(refusal(
                "l",
                l_nm,
                format!(
                    "is below the least length of {} um for {}",
                    um(self.least_l_nm()),
                    self.name()
                ),
            ));
        }

        self.check_bins(table()?, w_nm, l_nm)
    }

    fn check_bins(self, table: &[Bin], w_nm: i64, l_nm: i64) -> Result<()> {
        let bins: Vec<&Bin> = table.iter().filter(|b| b.flavour == self).collect();
        if bins.iter().any(|b| b.serves(w_nm, l_nm)) {
            return Ok(());
        }

        // Name the parameter that no bin serves
        let widths = spans(bins.iter().map(|b| (b.wmin, b.wmax)));
        if !within(&widths, w_nm) {
            return Err(refusal(
                "w",
                w_nm,
                format!(
                    "is served by no model bin of {} (widths {})",
                    self.model(),
                    describe(&widths)
                ),
            ));
        }
        let lengths = spans(bins.iter().map(|b| (b.lmin, b.lmax)));
        if !within(&lengths, l_nm) {
            return Err(refusal(
                "l",
                l_nm,
                format!(
                    "is served by no model bin of {} (lengths {})",
                    self.model(),
                    describe(&lengths)
                ),
            ));
        }
        let at_width = spans(
            bins.iter()
                .filter(|b| b.wmin <= w_nm && w_nm < b.wmax)
                .map(|b| (b.lmin, b.lmax)),
        );
        Err(refusal(
            "w and l",
            w_nm,
            format!(
                "and {} um: no model bin of {} serves this pair (lengths {} at w = {} um)",
                um(l_nm),
                self.model(),
                describe(&at_width),
                um(w_nm)
            ),
        ))
    }
}

fn refusal(what: &str, nm: i64, why: String) -> Error {
    Error::Size {
        what: what.to_string(),
        value: nm as f64 / 1000.0,
        why,
    }
}

fn um(nm: i64) -> String {
    format!("{}", nm as f64 / 1000.0)
}

/// One model bin, in nm
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Bin {
    flavour: Flavour,
    lmin: i64,
    lmax: i64,
    wmin: i64,
    wmax: i64,
}

impl Bin {
    fn serves(&self, w_nm: i64, l_nm: i64) -> bool {
        self.lmin <= l_nm && l_nm < self.lmax && self.wmin <= w_nm && w_nm < self.wmax
    }
}

/// Merge half-open ranges into disjoint spans in ascending order
fn spans(ranges: impl Iterator<Item = (i64, i64)>) -> Vec<(i64, i64)> {
    let mut ranges: Vec<(i64, i64)> = ranges.collect();
    ranges.sort();
    let mut out: Vec<(i64, i64)> = Vec::new();
    for (low, high) in ranges {
        match out.last_mut() {
            Some(last) if low <= last.1 => last.1 = last.1.max(high),
            _ => out.push((low, high)),
        }
    }
    out
}

fn within(spans: &[(i64, i64)], nm: i64) -> bool {
    spans.iter().any(|&(low, high)| low <= nm && nm < high)
}

fn describe(spans: &[(i64, i64)]) -> String {
    if spans.is_empty() {
        return "none".into();
    }
    spans
        .iter()
        .map(|&(low, high)| format!("{} to below {} um", um(low), um(high)))
        .collect::<Vec<_>>()
        .join(", ")
}

/// The kit's bins, parsed once from the committed table
fn table() -> Result<&'static [Bin]> {
    static TABLE: OnceLock<std::result::Result<Vec<Bin>, String>> = OnceLock::new();
    TABLE
        .get_or_init(|| parse_table(include_str!("mos_bins.tsv")))
        .as_deref()
        .map_err(|why| Error::Table {
            path: TABLE_PATH.into(),
            why: why.clone(),
        })
}

fn parse_table(text: &str) -> std::result::Result<Vec<Bin>, String> {
    let mut lines = text.lines().enumerate().map(|(i, line)| (i + 1, line));

    // Title and header
    match lines.next() {
        Some((_, line)) if line.starts_with("# Generated by src/tech/mos_bins.sh") => {}
        _ => return Err("line 1 is not the generator's title".into()),
    }
    match lines.next() {
        Some((_, line)) if line == TABLE_HEADER => {}
        _ => return Err(format!("line 2 is not the header '{TABLE_HEADER}'")),
    }

    // Rows
    let mut bins = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split('\t').collect();
        let [model, lmin, lmax, wmin, wmax] = fields[..] else {
            return Err(format!(
                "line {number} has {} fields, not 5: '{line}'",
                fields.len()
            ));
        };
        let flavour = Flavour::ALL
            .iter()
            .copied()
            .find(|f| f.model() == model)
            .ok_or_else(|| format!("line {number}: '{model}' is not a model of the table"))?;
        let nm = |field: &str| {
            field
                .parse::<i64>()
                .ok()
                .filter(|&v| v > 0)
                .ok_or_else(|| format!("line {number}: '{field}' is not a positive size in nm"))
        };
        let bin = Bin {
            flavour,
            lmin: nm(lmin)?,
            lmax: nm(lmax)?,
            wmin: nm(wmin)?,
            wmax: nm(wmax)?,
        };
        if bin.lmin >= bin.lmax || bin.wmin >= bin.wmax {
            return Err(format!(
                "line {number}: a bin ends before it begins: '{line}'"
            ));
        }
        bins.push(bin);
    }

    // Require bins for every flavour
    for flavour in Flavour::ALL {
        if !bins.iter().any(|b| b.flavour == flavour) {
            return Err(format!("no bins of {}", flavour.model()));
        }
    }
    Ok(bins)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TITLE: &str =
        "# Generated by src/tech/mos_bins.sh from the kit's models_fet.spice; do not edit\n";

    fn with_rows(rows: &str) -> String {
        let mut text = format!("{TITLE}{TABLE_HEADER}\n");
        for flavour in Flavour::ALL {
            text.push_str(&format!("{}\t150\t20200\t420\t1010000\n", flavour.model()));
        }
        text + rows
    }

    #[test]
    fn committed_table_parses() {
        let bins = parse_table(include_str!("mos_bins.tsv")).unwrap();
        println!("committed table: {} bins", bins.len());
        assert!(!bins.is_empty());
    }

    #[test]
    fn least_sizes_agree_with_table() {
        for flavour in Flavour::ALL {
            let bins: Vec<&Bin> = table()
                .unwrap()
                .iter()
                .filter(|b| b.flavour == flavour)
                .collect();
            let least_w = bins.iter().map(|b| b.wmin).min().unwrap();
            let least_l = bins.iter().map(|b| b.lmin).min().unwrap();
            println!(
                "{}: least w {least_w} nm, least l {least_l} nm",
                flavour.model()
            );
            assert_eq!(least_w, flavour.least_w_nm());
            assert_eq!(least_l, flavour.least_l_nm());
        }
    }

    #[test]
    fn garbled_tables_refused() {
        let cases = [
            (
                "garbled row",
                with_rows("sky130_fd_pr__nfet_01v8\t150\t20200\t42O\t1010000\n"),
            ),
            (
                "short row",
                with_rows("sky130_fd_pr__nfet_01v8\t150\t20200\t420\n"),
            ),
            (
                "unknown model",
                with_rows("sky130_fd_pr__nokit\t150\t20200\t420\t1010000\n"),
            ),
            (
                "empty bin",
                with_rows("sky130_fd_pr__nfet_01v8\t20200\t150\t420\t1010000\n"),
            ),
            ("no title", with_rows("").replacen(TITLE, "", 1)),
            (
                "no header",
                with_rows("").replacen(TABLE_HEADER, "model lmin lmax wmin wmax", 1),
            ),
            (
                "missing flavour",
                format!(
                    "{TITLE}{TABLE_HEADER}\nsky130_fd_pr__nfet_01v8\t150\t20200\t420\t1010000\n"
                ),
            ),
            ("empty", String::new()),
        ];
        assert!(parse_table(&with_rows("")).is_ok());
        for (name, text) in cases {
            let why = parse_table(&text).unwrap_err();
            println!("{name}: refused: {why}");
        }
    }

    #[test]
    fn gaps_between_bins_refused() {
        // Leave widths 1 to 2 um unserved, and lengths past 1 um served only below 1 um of width
        let rows = [
            "sky130_fd_pr__nfet_01v8\t150\t1000\t420\t1000",
            "sky130_fd_pr__nfet_01v8\t1000\t4000\t420\t1000",
            "sky130_fd_pr__nfet_01v8\t150\t1000\t2000\t7000",
        ];
        for order in [rows, [rows[2], rows[1], rows[0]]] {
            let text = format!("{TITLE}{TABLE_HEADER}\n{}\n", order.join("\n"))
                + &["pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
                    .map(|s| format!("sky130_fd_pr__{s}\t150\t20200\t420\t1010000\n"))
                    .concat();
            let bins = parse_table(&text).unwrap();
            let check = |w, l| Flavour::Nfet.check_bins(&bins, w, l);
            let what = |w, l| match check(w, l) {
                Err(Error::Size { what, value, why }) => {
                    println!("  w {w} l {l} nm refused: {what} = {value} um {why}");
                    what
                }
                other => panic!("w {w} l {l} nm: {other:?}"),
            };
            println!("bins in order {:?}", order.map(|r| &r[24..]));
            for (w, l) in [(995, 3995), (2000, 995), (6995, 150)] {
                println!("  w {w} l {l} nm accepted");
                check(w, l).unwrap();
            }
            assert_eq!(what(1000, 500), "w");
            assert_eq!(what(1995, 500), "w");
            assert_eq!(what(7000, 500), "w");
            assert_eq!(what(500, 4000), "l");
            assert_eq!(what(2000, 1000), "w and l");
            assert_eq!(what(2000, 3995), "w and l");
        }
    }

    #[test]
    fn spans_merge_in_either_order() {
        let forward = spans([(150, 180), (180, 500), (1000, 2000)].into_iter());
        let backward = spans([(1000, 2000), (180, 500), (150, 180)].into_iter());
        println!("spans: {forward:?} and {backward:?}");
        assert_eq!(forward, vec![(150, 500), (1000, 2000)]);
        assert_eq!(backward, forward);
        assert!(within(&forward, 150) && within(&forward, 495) && within(&forward, 1000));
        assert!(!within(&forward, 500) && !within(&forward, 995) && !within(&forward, 2000));
    }
}
