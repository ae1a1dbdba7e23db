pub mod header;
pub mod merge;
pub mod reader;
pub mod writer;
pub mod model;
