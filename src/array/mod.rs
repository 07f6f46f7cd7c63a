//! Array compiler

pub mod trim;
pub mod units;
