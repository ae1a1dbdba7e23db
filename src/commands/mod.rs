pub mod calibrate;
pub mod characterise;
pub mod check_methods;
pub mod merge;
