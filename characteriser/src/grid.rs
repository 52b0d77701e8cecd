// slews in ns (20 to 80%), loads in pF
pub const SLEW_LEAST: f64 = 0.01;
pub const SLEW_MOST: f64 = 1.5;
pub const LOAD_LEAST: f64 = 0.0005;
// load per um of output nfet at which the output slew nears the slew bound
pub const LOAD_PER_NFET_UM: f64 = 0.28;
pub const BASE_POINTS: usize = 6;

// a bend point stays where leaving it out would miss by this much
pub const BEND_SHARE: f64 = 0.02;
pub const BEND_SECONDS: f64 = 1e-12;

#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

fn geometric(least: f64, most: f64, points: usize) -> Vec<f64> {
    (0..points).map(|index| least * (most / least).powf(index as f64 / (points - 1) as f64)).map(round).collect()
}

fn round(value: f64) -> f64 {
    let digits = 4 - value.abs().log10().ceil() as i32;
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

impl Grid {
    // base points at even places, candidate bend points between them
    pub fn candidates(output_nfet_width: f64) -> Grid {
        let load_most = round(LOAD_PER_NFET_UM * output_nfet_width);
        Grid { slews: geometric(SLEW_LEAST, SLEW_MOST, 2 * BASE_POINTS - 1), loads: geometric(LOAD_LEAST, load_most, 2 * BASE_POINTS - 1) }
    }

    pub fn nearest(&self, slew: f64, load: f64) -> (usize, usize) {
        (nearest(&self.slews, slew), nearest(&self.loads, load))
    }
}

pub fn nearest(values: &[f64], value: f64) -> usize {
    let mut best = 0;
    for index in 1..values.len() {
        if (values[index] - value).abs() < (values[best] - value).abs() {
            best = index;
        }
    }
    best
}

// whether a candidate between two kept neighbours differs from their straight line
fn bends(x: [f64; 3], y: [f64; 3]) -> bool {
    let line = y[0] + (y[2] - y[0]) * (x[1] - x[0]) / (x[2] - x[0]);
    let miss = (line - y[1]).abs();
    miss > BEND_SHARE * y[1].abs() && miss > BEND_SECONDS
}

// keeps the base points and each candidate where some table bends; tables are [slew][load] on the candidate grid
pub fn keep(grid: &Grid, tables: &[Vec<Vec<f64>>]) -> (Vec<usize>, Vec<usize>) {
    let base = |count: usize| -> Vec<usize> { (0..count).filter(|index| index % 2 == 0).collect() };
    let mut slews = base(grid.slews.len());
    let mut loads = base(grid.loads.len());
    for middle in (1..grid.slews.len()).step_by(2) {
        let bent = tables.iter().any(|table| {
            loads.iter().any(|&load| bends([grid.slews[middle - 1], grid.slews[middle], grid.slews[middle + 1]], [table[middle - 1][load], table[middle][load], table[middle + 1][load]]))
        });
        if bent {
            slews.push(middle);
        }
    }
    slews.sort();
    for middle in (1..grid.loads.len()).step_by(2) {
        let bent = tables.iter().any(|table| {
            slews.iter().any(|&slew| bends([grid.loads[middle - 1], grid.loads[middle], grid.loads[middle + 1]], [table[slew][middle - 1], table[slew][middle], table[slew][middle + 1]]))
        });
        if bent {
            loads.push(middle);
        }
    }
    loads.sort();
    (slews, loads)
}
