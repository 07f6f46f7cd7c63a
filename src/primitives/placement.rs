//! Unit placement on a grid: which device sits at each position
//!
//! Column 0 is on the left and row 0 at the bottom. A position may be empty, which a
//! unit array fills with a dummy. The MiM unit array takes its placement from here, and
//! the array compiler and the transistor quads are meant to take theirs from here too.

use crate::error::{Error, Result};

/// Device index at every grid position, row by row from the bottom
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placement {
    pub cols: usize,
    pub rows: usize,
    cells: Vec<Option<usize>>,
}

/// How far one device's mean unit position lies from the grid centre, in grid steps
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Offset {
    pub device: usize,
    pub dx: f64,
    pub dy: f64,
}

impl Placement {
    /// A placement from its positions, row by row from the bottom
    pub fn new(cols: usize, rows: usize, cells: Vec<Option<usize>>) -> Result<Placement> {
        if cols == 0 || rows == 0 {
            return Err(Error::Placement {
                why: format!("a grid of {cols} x {rows} has no position"),
            });
        }
        if cells.len() != cols * rows {
            return Err(Error::Placement {
                why: format!(
                    "{} positions given for a grid of {cols} x {rows}",
                    cells.len()
                ),
            });
        }
        Ok(Placement { cols, rows, cells })
    }

    /// A placement from rows of device keys, top row first as it is drawn;
    /// '.' is an empty position
    pub fn from_rows(rows: &[&str], keys: &[char]) -> Result<Placement> {
        let cols = rows.first().map(|r| r.chars().count()).unwrap_or(0);
        let mut cells = Vec::new();
        for r in rows.iter().rev() {
            if r.chars().count() != cols {
                return Err(Error::Placement {
                    why: format!("row '{r}' is not {cols} positions long"),
                });
            }
            for c in r.chars() {
                if c == '.' {
                    cells.push(None);
                    continue;
                }
                let i = keys.iter().position(|&k| k == c).ok_or(Error::Placement {
                    why: format!(
                        "key '{c}' names no device (keys: {})",
                        keys.iter().collect::<String>()
                    ),
                })?;
                cells.push(Some(i));
            }
        }
        Placement::new(cols, rows.len(), cells)
    }

    /// Place devices of the given unit counts on a full grid, common-centroid about both axes
    ///
    /// The lower half of the grid is filled along a snake, row by row, taking at each step
    /// the device that is furthest behind its share; the upper half is the lower half turned
    /// by 180 degrees. Every device then has its units in pairs about the centre, and two
    /// devices of equal counts form a checkerboard. A device with an odd count takes the
    /// centre, which only a grid of odd columns and odd rows has.
    pub fn common_centroid(cols: usize, rows: usize, units: &[usize]) -> Result<Placement> {
        let total: usize = units.iter().sum();
        if units.is_empty() || units.contains(&0) {
            return Err(Error::Placement {
                why: "every device needs at least one unit".into(),
            });
        }
        if total != cols * rows {
            return Err(Error::Placement {
                why: format!(
                    "{total} units do not fill a grid of {cols} x {rows} ({} positions)",
                    cols * rows
                ),
            });
        }
        let centre_cell = cols % 2 == 1 && rows % 2 == 1;
        let odd: Vec<usize> = (0..units.len()).filter(|&i| units[i] % 2 == 1).collect();
        let centre_device = match (odd.len(), centre_cell) {
            (0, false) => None,
            (1, true) => Some(odd[0]),
            _ => {
                return Err(Error::Placement {
                    why: format!(
                        "devices with an odd unit count: {}; a grid of {cols} x {rows} has \
                         room for {} about its centre",
                        odd.len(),
                        usize::from(centre_cell)
                    ),
                });
            }
        };

        // Positions of the lower half along the snake; the centre position is left out
        let mut half = Vec::new();
        for r in 0..rows.div_ceil(2) {
            let mut line: Vec<(usize, usize)> = (0..cols).map(|c| (c, r)).collect();
            if r % 2 == 1 {
                line.reverse();
            }
            for (c, r) in line {
                let (mc, mr) = (cols - 1 - c, rows - 1 - r);
                // In a middle row, take only the positions before their mirror
                if (mr, mc) > (r, c) {
                    half.push((c, r));
                }
            }
        }
        let pairs: Vec<usize> = units.iter().map(|u| u / 2).collect();
        let n_pairs: usize = pairs.iter().sum();
        debug_assert_eq!(n_pairs, half.len());

        let mut cells = vec![None; cols * rows];
        let mut given = vec![0usize; units.len()];
        for (k, &(c, r)) in half.iter().enumerate() {
            // The device furthest behind its share after k + 1 steps, the lowest index on a tie
            let mut best: Option<(usize, f64)> = None;
            for (i, &p) in pairs.iter().enumerate() {
                if given[i] == p {
                    continue;
                }
                let lag = (k + 1) as f64 * p as f64 / n_pairs as f64 - given[i] as f64;
                if best.is_none_or(|(_, b)| lag > b + 1e-12) {
                    best = Some((i, lag));
                }
            }
            let (i, _) = best.expect("the pair counts fill the half");
            given[i] += 1;
            cells[r * cols + c] = Some(i);
            cells[(rows - 1 - r) * cols + (cols - 1 - c)] = Some(i);
        }
        if let Some(d) = centre_device {
            cells[(rows / 2) * cols + cols / 2] = Some(d);
        }
        Placement::new(cols, rows, cells)
    }

    pub fn at(&self, col: usize, row: usize) -> Option<usize> {
        self.cells[row * self.cols + col]
    }

    /// Positions of one device's units
    pub fn units_of(&self, device: usize) -> Vec<(usize, usize)> {
        (0..self.rows)
            .flat_map(|r| (0..self.cols).map(move |c| (c, r)))
            .filter(|&(c, r)| self.at(c, r) == Some(device))
            .collect()
    }

    /// Unit count of every device up to the highest index placed
    pub fn counts(&self) -> Vec<usize> {
        let n = self.cells.iter().flatten().max().map_or(0, |m| m + 1);
        (0..n).map(|d| self.units_of(d).len()).collect()
    }

    /// This placement inside a ring of empty positions
    pub fn ringed(&self) -> Placement {
        let (cols, rows) = (self.cols + 2, self.rows + 2);
        let mut cells = vec![None; cols * rows];
        for r in 0..self.rows {
            for c in 0..self.cols {
                cells[(r + 1) * cols + c + 1] = self.at(c, r);
            }
        }
        Placement { cols, rows, cells }
    }

    /// Mean unit position of every device against the grid centre
    pub fn offsets(&self) -> Vec<Offset> {
        self.counts()
            .iter()
            .enumerate()
            .filter(|&(_, &n)| n > 0)
            .map(|(d, &n)| {
                let units = self.units_of(d);
                // Twice the sums, so that the test against the centre is exact in integers
                let sx: i64 = units.iter().map(|&(c, _)| 2 * c as i64).sum();
                let sy: i64 = units.iter().map(|&(_, r)| 2 * r as i64).sum();
                let (cx, cy) = (
                    n as i64 * (self.cols as i64 - 1),
                    n as i64 * (self.rows as i64 - 1),
                );
                Offset {
                    device: d,
                    dx: (sx - cx) as f64 / (2 * n) as f64,
                    dy: (sy - cy) as f64 / (2 * n) as f64,
                }
            })
            .collect()
    }

    /// Refuse a placement in which any device's mean unit position is off the centre in x or y
    pub fn check_common_centroid(&self) -> Result<()> {
        let off: Vec<String> = self
            .offsets()
            .iter()
            .filter(|o| o.dx != 0.0 || o.dy != 0.0)
            .map(|o| {
                format!(
                    "device {} is off the centre by {:+} steps in x and {:+} in y",
                    o.device, o.dx, o.dy
                )
            })
            .collect();
        if self.counts().iter().all(|&n| n == 0) {
            return Err(Error::Placement {
                why: "no device is placed".into(),
            });
        }
        if off.is_empty() {
            Ok(())
        } else {
            Err(Error::Placement {
                why: format!("not common-centroid: {}", off.join("; ")),
            })
        }
    }

    /// The grid as rows of device keys, top row first; '.' is an empty position
    pub fn to_rows(&self, keys: &[char]) -> Vec<String> {
        (0..self.rows)
            .rev()
            .map(|r| {
                (0..self.cols)
                    .map(|c| {
                        self.at(c, r)
                            .map_or('.', |d| keys.get(d).copied().unwrap_or('?'))
                    })
                    .collect()
            })
            .collect()
    }
}
