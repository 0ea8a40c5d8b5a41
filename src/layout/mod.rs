//! The tiler: geometry, device primitives, cell layouts, the op-amp's rows and GDS output.

pub mod cells;
pub mod floorplan;
pub mod gds;
pub mod geometry;
pub mod primitives;
pub mod rows;
