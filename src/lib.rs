pub mod gamma;
pub mod gmid;
pub mod gmid_run;
pub mod model;
pub mod plot;
pub mod sweep;
