//! The tiler: geometry, device primitives, cell layouts and GDS output.

pub mod cells;
pub mod gds;
pub mod geometry;
pub mod primitives;
