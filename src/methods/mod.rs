pub mod delay_match;
