use crate::error::{Error, Result};
use crate::fold::Finger;
use crate::optimum::{self, Optimum};
use crate::order::{self, Aligned};
use crate::template::Template;
use crate::{Cell, Unrouted};

/// Candidate Euler orders kept for each row
pub const ORDERS_PER_ROW: usize = 64;
/// Placements that are tried in turn, narrowest first
pub const PLACEMENT_TRIES: usize = 48;
/// Placements of the least width that route, of which the one with fewest single cuts is kept, unless one with none
/// ends the sweep first
pub const ROUTED_PLACEMENTS: usize = 16;
/// Empty gate columns that may be added where no placement routes, one a step, and the placements widened at each
/// step
pub const WIDEN_STEPS: usize = 4;
pub const WIDEN_PLACEMENTS: usize = 4;
/// Places inside a placement where an empty gate column is tried, those where the routing estimate is worst
pub const WIDEN_PLACES: usize = 8;

/// Draws and routes placements until the narrowest that routes is found, keeping the one of that width with the
/// fewest single cuts, or the first with none. Placements of one width are tried best first by the routing
/// estimate. `draw` takes a placement, the empty columns added to it, whether a fill kept out after negotiation is
/// priced and negotiated again, and the heuristic's and the exhaustive search's best for the order report.
pub fn sweep<F>(t: &Template, fingers: &[Finger], draw: F) -> Result<Cell>
where
    F: Fn(&Aligned, usize, bool, &Aligned, Option<&Optimum>) -> std::result::Result<Cell, Unrouted>,
{
    let (heuristic, mut tries) = order::ranked(t, fingers, ORDERS_PER_ROW, PLACEMENT_TRIES);
    let best = optimum::optimum(t, fingers);
    if let Some(best) = &best {
        // the exhaustive optimum goes first where it costs less than the heuristic's best
        if best.aligned.cost() < heuristic.cost() {
            tries.insert(0, best.aligned.clone());
        } else {
            tries.push(best.aligned.clone());
        }
    }

    let mut last: Option<Error> = None;
    let mut found: Option<Cell> = None;
    let mut keep = |drawn: std::result::Result<Cell, Unrouted>, found: &mut Option<Cell>| match drawn {
        Ok(done) => {
            if found.as_ref().map_or(true, |f| (done.sites, done.misses, done.route_cost) < (f.sites, f.misses, f.route_cost)) {
                *found = Some(done);
            }
            None
        }
        Err(unrouted) => {
            last = Some(unrouted.error);
            Some((unrouted.overlaps.unwrap_or(usize::MAX), unrouted.notched))
        }
    };
    let wider = |aligned: &Aligned, found: &Option<Cell>| found.as_ref().is_some_and(|f| aligned.sites() as i64 > f.sites || f.misses == 0);

    // the narrowest placement that routes, and among those of that width the first with no single cut or else
    // the one with fewest
    let mut routed = 0;
    let mut notched: Vec<(usize, Aligned)> = Vec::new();
    for aligned in &tries {
        if wider(aligned, &found) || routed >= ROUTED_PLACEMENTS {
            break;
        }
        match keep(draw(aligned, 0, false, &heuristic, best.as_ref()), &mut found) {
            None => routed += 1,
            Some((_, true)) => notched.push((0, aligned.clone())),
            Some(_) => {}
        }
    }

    // where nothing routes, an empty gate column is added at the ends and then where the estimate is worst, to the
    // first placements tried and then to those widened ones whose routing came nearest, by the fewest overlapping
    // items
    let mut nearest: Vec<Aligned> = tries.iter().take(WIDEN_PLACEMENTS).cloned().collect();
    for step in 1..=WIDEN_STEPS {
        if found.is_some() {
            break;
        }
        let mut widened: Vec<Aligned> = Vec::new();
        for aligned in &nearest {
            let columns = aligned.columns.len();
            let mut places = vec![columns, 0];
            places.extend(order::worst_places(t, fingers, aligned, WIDEN_PLACES));
            for at in places {
                let wider = order::widen(aligned, at);
                if !widened.contains(&wider) {
                    widened.push(wider);
                }
            }
        }
        widened.sort_by_key(|aligned| aligned.sites());
        let mut ranked: Vec<(usize, Aligned)> = Vec::new();
        for aligned in widened {
            if wider(&aligned, &found) {
                break;
            }
            if let Some((overlaps, notch)) = keep(draw(&aligned, step, false, &heuristic, best.as_ref()), &mut found) {
                if notch {
                    notched.push((step, aligned.clone()));
                }
                ranked.push((overlaps, aligned));
            }
        }
        ranked.sort_by_key(|(overlaps, _)| *overlaps);
        nearest = ranked.into_iter().take(WIDEN_PLACEMENTS).map(|(_, aligned)| aligned).collect();
    }

    // placements that failed only on a fill kept out are negotiated again with the fill priced, narrowest first,
    // once nothing has routed as it is, so that every cell that routes without it keeps its layout
    notched.sort_by_key(|(_, aligned)| aligned.sites());
    for (step, aligned) in notched {
        if found.is_some() {
            break;
        }
        keep(draw(&aligned, step, true, &heuristic, best.as_ref()), &mut found);
    }
    found.ok_or_else(|| {
        let last = last.expect("at least one placement");
        let message = format!("{}; no placement routed with up to {WIDEN_STEPS} empty gate columns added", last.message);
        Error::new(&last.file, last.line, message)
    })
}
