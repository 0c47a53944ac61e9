// ------------------------------------------------------------------
// dut.rs: the buffer instance and its sources in a deck
// ------------------------------------------------------------------

use anyhow::{bail, Result};
use std::collections::BTreeMap;

use crate::buffer::{node_name, Buffer, Integration, Node, State, STATES};
use crate::kit::Corner;

#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub name: String,
    pub node: String,
    pub high: f64,
    pub low: f64,
    pub z: f64,
}

impl Source {
    pub fn value(&self, state: State) -> f64 {
        match state {
            State::High => self.high,
            State::Low => self.low,
            State::Z => self.z,
        }
    }

    pub fn varies(&self) -> bool {
        self.high != self.low || self.low != self.z
    }
}

#[derive(Debug, Clone)]
pub struct Dut {
    pub sources: Vec<Source>,
    pub instance: String,
    pub data_source: Option<String>,
    // DC points above this pad voltage are solved alone from rest (section 5.2)
    pub alone_above: Option<f64>,
    pub integration: Integration,
    pub trtol: f64,
}

impl Dut {
    pub fn from_buffer(buffer: &Buffer, ports: &[String], corner: &Corner) -> Result<Dut> {
        buffer.check_ports(ports)?;
        let mut nodes = Vec::new();
        let mut sources: Vec<Source> = Vec::new();
        let mut ties = BTreeMap::new();
        for port in ports {
            let levels: Vec<Node> = STATES.iter().map(|&state| buffer.node(port, state, corner)).collect::<Result<_>>()?;
            let node = match &levels[0] {
                Node::Pad => "pad".to_string(),
                Node::Open => format!("open_{}", node_name(port)),
                Node::Net(other) => {
                    ties.insert(port.clone(), other.clone());
                    String::new()
                }
                Node::Driven(_) => {
                    let values: Vec<f64> = levels
                        .iter()
                        .map(|level| match level {
                            Node::Driven(value) => Ok(*value),
                            _ => bail!("port {port} changes kind between states"),
                        })
                        .collect::<Result<_>>()?;
                    let node = format!("n_{}", node_name(port));
                    sources.push(Source { name: format!("v_{}", node_name(port)), node: node.clone(), high: values[0], low: values[1], z: values[2] });
                    node
                }
            };
            nodes.push(node);
        }

        // tied ports share the node of their target
        for (index, port) in ports.iter().enumerate() {
            if let Some(target) = ties.get(port) {
                if ties.contains_key(target) {
                    bail!("port {port} is tied to {target}, which is itself tied");
                }
                let at = ports.iter().position(|other| other == target).expect("tie targets are ports");
                nodes[index] = nodes[at].clone();
            }
        }

        let mut instance = String::from("Xdut");
        let mut width = instance.len();
        for node in nodes.iter().chain(std::iter::once(&buffer.cell)) {
            if width + node.len() + 1 > 78 {
                instance += "\n+";
                width = 1;
            }
            instance += " ";
            instance += node;
            width += node.len() + 1;
        }
        let data_source = buffer.is_io().then(|| format!("v_{}", node_name(&buffer.data)));
        Ok(Dut { sources, instance, data_source, alone_above: buffer.alone_above(corner.vdd), integration: buffer.integration(), trtol: buffer.trtol() })
    }

    // Whether a DC point at this pad voltage is solved alone from rest
    pub fn alone(&self, voltage: f64) -> bool {
        self.alone_above.is_some_and(|bound| voltage > bound)
    }

    pub fn source_lines(&self, state: State) -> String {
        self.sources.iter().map(|source| format!("{} {} 0 dc {}\n", source.name, source.node, source.value(state))).collect()
    }

    pub fn alter_lines(&self, state: State) -> String {
        self.sources
            .iter()
            .filter(|source| source.varies())
            .map(|source| format!("alter {} dc = {}\n", source.name, source.value(state)))
            .collect()
    }

    // Two copies across a load, the first high on node pad and the second low
    // on node pad_b. They share every source that is the same in both states;
    // the second has its own data source and its own open outputs.
    pub fn pair_lines(&self) -> String {
        let mut text = String::new();
        let mut renamed: Vec<(String, String)> = vec![("pad".into(), "pad_b".into())];
        for source in &self.sources {
            text += &format!("{} {} 0 dc {}\n", source.name, source.node, source.high);
            if source.high != source.low {
                text += &format!("{}_b {}_b 0 dc {}\n", source.name, source.node, source.low);
                renamed.push((source.node.clone(), format!("{}_b", source.node)));
            }
        }
        let second: Vec<String> = self
            .instance
            .lines()
            .map(|line| {
                line.split(' ')
                    .map(|word| match renamed.iter().find(|(from, _)| from == word) {
                        Some((_, to)) => to.clone(),
                        None if word.starts_with("open_") => format!("{word}_b"),
                        None if word == "Xdut" => "Xdut_b".to_string(),
                        None => word.to_string(),
                    })
                    .collect::<Vec<_>>()
                    .join(" ")
            })
            .collect();
        text + &self.instance + "\n" + &second.join("\n") + "\n"
    }

    // Sources for an edge from one driven state to the other, with the data pin as a ramp.
    pub fn edge_lines(&self, to: State, t_in: f64, edge: f64) -> Result<String> {
        let data = self.data_source.as_ref().ok_or_else(|| anyhow::anyhow!("an input buffer has no edge"))?;
        let from = if to == State::High { State::Low } else { State::High };
        let mut text = String::new();
        for source in &self.sources {
            if &source.name == data {
                text += &format!(
                    "{} {} 0 pwl(0 {from_value} {t_in:e} {from_value} {end:e} {to_value})\n",
                    source.name,
                    source.node,
                    from_value = source.value(from),
                    end = t_in + edge,
                    to_value = source.value(to)
                );
            } else {
                if source.value(from) != source.value(to) {
                    bail!("source {} differs between the driven states", source.name);
                }
                text += &format!("{} {} 0 dc {}\n", source.name, source.node, source.value(to));
            }
        }
        Ok(text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn buffer() -> Buffer {
        toml::from_str(include_str!("../tests/cases/buffer/small.toml")).unwrap()
    }

    fn ports() -> Vec<String> {
        ["DM[2]", "INP", "OE_N", "OUT", "PAD", "TIE_LO", "VDDIO", "ENABLE_H", "INP_DIS", "VSSIO", "AMUXBUS_A"].map(String::from).to_vec()
    }

    fn typ() -> Corner {
        Corner { name: "typ".into(), process: "tt".into(), vdd: 3.3, temp: 25.0, vccd: 1.8 }
    }

    #[test]
    fn instance_in_port_order() {
        let dut = Dut::from_buffer(&buffer(), &ports(), &typ()).unwrap();
        assert_eq!(dut.instance, "Xdut n_dm_2 open_tie_lo n_oe_n n_out pad open_tie_lo n_vddio n_enable_h\n+ n_vssio n_vssio open_amuxbus_a top");
        assert_eq!(dut.data_source.as_deref(), Some("v_out"));
        assert!(dut.source_lines(State::Z).contains("v_oe_n n_oe_n 0 dc 1.8\n"));
        assert_eq!(dut.alter_lines(State::Low), "alter v_oe_n dc = 0\nalter v_out dc = 0\n");
    }

    // The second copy drives low on pad_b with its own data source and outputs
    #[test]
    fn pair_of_copies() {
        let dut = Dut::from_buffer(&buffer(), &ports(), &typ()).unwrap();
        let text = dut.pair_lines();
        assert!(text.contains("v_out n_out 0 dc 1.8\nv_out_b n_out_b 0 dc 0\n"), "{text}");
        assert!(text.contains("v_oe_n n_oe_n 0 dc 0\n") && !text.contains("v_oe_n_b"), "{text}");
        assert!(text.ends_with("Xdut_b n_dm_2 open_tie_lo_b n_oe_n n_out_b pad_b open_tie_lo_b n_vddio n_enable_h\n+ n_vssio n_vssio open_amuxbus_a_b top\n"), "{text}");
        assert!(text.contains("Xdut n_dm_2 open_tie_lo n_oe_n n_out pad open_tie_lo"));
    }

    // Each description in buffers/ connects exactly the ports of its kit cell
    #[test]
    fn project_buffers_match_their_kit_cells() {
        use anyhow::Context as _;
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let Ok(kit) = crate::kit::Kit::open(crate::kit::DEFAULT_KIT) else { panic!("the default kit is not installed") };
        let text = std::fs::read_to_string(kit.io_netlist()).unwrap();
        for buffer in Buffer::load_all(root).unwrap() {
            let ports = crate::netlist::ports(&text, &buffer.cell).unwrap();
            let dut = Dut::from_buffer(&buffer, &ports, &typ()).with_context(|| buffer.cell.clone()).unwrap();
            assert_eq!(dut.data_source.is_some(), buffer.is_io(), "{}", buffer.short);
        }
    }

    #[test]
    fn edge_switches_only_data() {
        let dut = Dut::from_buffer(&buffer(), &ports(), &typ()).unwrap();
        let text = dut.edge_lines(State::High, 1e-9, 1e-11).unwrap();
        assert!(text.contains("v_out n_out 0 pwl(0 0 1e-9 0 1.01e-9 1.8)"), "{text}");
        let text = dut.edge_lines(State::Low, 1e-9, 1e-11).unwrap();
        assert!(text.contains("v_out n_out 0 pwl(0 1.8 1e-9 1.8 1.01e-9 0)"), "{text}");
    }
}
