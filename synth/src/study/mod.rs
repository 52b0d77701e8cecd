mod contacts;
mod ordering;
mod routing;

pub use contacts::{contacts, read, Contacts, Miss, Relaxed, Report};
pub use ordering::{ordering, Network, Optimal, Ordering};
pub use routing::{
    digest, families, judge, judge_checks, longest, median, read_report, routing, Checked, Checks, Drawn, Family, Outcome, Routing, BAND,
    CHECKS, CHECK_SHARE, END_SITES, MIN_SHARE,
};

use std::fmt::Write;

pub(crate) fn line(text: &str, offset: usize) -> usize {
    text[..offset].matches('\n').count() + 1
}

/// share in tenths of a percent, rounded down so that a failing share never prints as the bound
pub(crate) fn share(doubled: u64, room: u64) -> String {
    if room == 0 {
        return "none".to_string();
    }
    let tenths = doubled * 1000 / room;
    format!("{}.{}%", tenths / 10, tenths % 10)
}

pub(crate) fn um(value: f64) -> String {
    format!("{value:.3}")
}

pub(crate) fn plural(count: usize, one: &str, many: &str) -> String {
    format!("{count} {}", if count == 1 { one } else { many })
}

pub(crate) fn grouped(value: usize) -> String {
    let digits = value.to_string();
    let mut out = String::new();
    for (at, digit) in digits.chars().enumerate() {
        if at > 0 && (digits.len() - at) % 3 == 0 {
            out.push(',');
        }
        out.push(digit);
    }
    out
}

pub(crate) fn table(out: &mut String, header: &[&str], rows: Vec<Vec<String>>) {
    writeln!(out, ".. list-table::\n   :header-rows: 1\n").unwrap();
    let header: Vec<String> = header.iter().map(|h| h.to_string()).collect();
    for row in std::iter::once(header).chain(rows) {
        for (n, item) in row.iter().enumerate() {
            writeln!(out, "   {} {item}", if n == 0 { "* -" } else { "  -" }).unwrap();
        }
    }
    writeln!(out).unwrap();
}

pub(crate) fn wrap(text: &str) -> String {
    let mut out = String::new();
    let mut width = 0;
    for word in text.split_whitespace() {
        if width > 0 && width + 1 + word.len() > 120 {
            out.push('\n');
            width = 0;
        } else if width > 0 {
            out.push(' ');
            width += 1;
        }
        out.push_str(word);
        width += word.len();
    }
    out
}
