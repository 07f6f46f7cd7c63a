//! Errors

use thiserror::Error;

#[derive(Debug, Error)]
pub enum Error {
    #[error(
        "width {value} um is not a res_xhigh_po width (allowed: 0.35, 0.69, 1.41, 2.85, 5.73 um)"
    )]
    Width { value: f64 },

    #[error("MOS flavour '{value}' is not a flavour of the kit (allowed: {allowed})")]
    Flavour { value: String, allowed: String },

    #[error("{what} = {value} um {why}")]
    Size {
        what: String,
        value: f64,
        why: String,
    },

    #[error("device '{device}' has {units} units; every device needs at least one")]
    Units { device: String, units: usize },

    #[error("pattern of cell '{cell}': {why}")]
    Pattern { cell: String, why: String },

    #[error("placement: {why}")]
    Placement { why: String },

    #[error("cell '{cell}': {why}")]
    Cell { cell: String, why: String },

    #[error("cell description {path}: {why}")]
    Description { path: String, why: String },

    #[error("{path}: {source}")]
    Io {
        path: String,
        source: std::io::Error,
    },

    #[error("GDS {path}: {why}")]
    Gds { path: String, why: String },

    #[error("LEF {path}: {why}")]
    Lef { path: String, why: String },

    #[error("table {path}: {why}")]
    Table { path: String, why: String },

    #[error("sizing: {why}")]
    Sizing { why: String },

    #[error("trim: {why}")]
    Trim { why: String },

    #[error("array {path}: {why}")]
    Array { path: String, why: String },

    #[error("bench: {why}")]
    Bench { why: String },
}

pub type Result<T> = std::result::Result<T, Error>;
