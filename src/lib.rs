pub mod model;
pub mod sweep;
